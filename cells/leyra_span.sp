.include gain_cell.sp
.include da_core.sp
.include line_inductors.sp
.include da_lines.sp
.include level_shifter.sp
.include cell_header.sp
.include bypass_switch.sp
.include cascode_divider.sp
.include bias_dac.sp
.include strongarm.sp
.include trim_sar.sp

.subckt leyra_span rfin rfout vcc vddl vss iref clk rst_n trim_en bypass code4 code3 code2 code1 code0 done range_end

* drawn core
xcore rfin rfout pb0 b1 b2 b3 b4 pb5 ab0 ab5 pc0 c1 c2 c3 c4 pc5 ac0 ac5 vcas vb1 vss da_core

* lumped lines and choke
xlines pb0 b1 b2 b3 b4 pb5 ab0 ab5 pc0 c1 c2 c3 c4 pc5 ac0 ac5 vcell vss da_lines

* cell supply and mode sequence
xheader vcc vddl vss bypass vcell cut through cell_header
xswitch pb5 rfout through vddl vss bypass_switch

* bias and trim
xdivider vcell vcas vss cascode_divider
xdac vcc vddl vss cut code4 code3 code2 code1 code0 iref vb1 vsense vref bias_dac
xcomparator vref vsense cmp_clk cmp vddl vss strongarm
xlogic clk rst_n trim_en bypass cmp cmp_clk code4 code3 code2 code1 code0 done range_end vddl vss trim_sar

.ends leyra_span
