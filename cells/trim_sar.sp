.subckt trim_sar clk rst_n trim_en bypass cmp cmp_clk code4 code3 code2 code1 code0 done range_end vddl vss

* trim_hold < 0 runs the search in Icarus through d_cosim. A bench that needs a second analysis
* sets trim_hold to the found code with alterparam and reset, because the Icarus shim can run
* only once in a session, and the code then comes from tie cells.
.if (trim_hold < 0)

* one threshold at vddl/2, because a band between in_low and in_high gives x, and 0 to x to 1 is two posedges
abridge_in [clk rst_n trim_en bypass cmp] [clk_bit rst_n_bit trim_en_bit bypass_bit cmp_bit] trim_sar_threshold
.model trim_sar_threshold adc_bridge in_low={vddl/2} in_high={vddl/2} rise_delay=10p fall_delay=10p

* pins_in = {clk, rst_n, trim_en, bypass, cmp}, pins_out = {cmp_clk, range_end, done, code[4:0]}, first listed is the msb
acosim [clk_bit rst_n_bit trim_en_bit bypass_bit cmp_bit]
+ [cmp_clk_bit range_end_bit done_bit code4_bit code3_bit code2_bit code1_bit code0_bit] trim_sar_logic
.model trim_sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/trim_sar.vvp"]

abridge_out [cmp_clk_bit range_end_bit done_bit code4_bit code3_bit code2_bit code1_bit code0_bit]
+ [cmp_clk_level range_end_level done_level code4_level code3_level code2_level code1_level code0_level] trim_sar_level
* 200 ps edges, because with 100 ps a code change and a comparator clock edge leaving together stopped
* five of 30 ff_cold mismatch samples with a time step too small
.model trim_sar_level dac_bridge out_low=0 out_high={vddl} out_undef={vddl/2} t_rise=200p t_fall=200p

.else

* held code
.if (floor(trim_hold/16) - 2*floor(trim_hold/32) > 0.5)
xhold4 code4_level vddl vss sg13g2_tiehi
.else
xhold4 code4_level vddl vss sg13g2_tielo
.endif
.if (floor(trim_hold/8) - 2*floor(trim_hold/16) > 0.5)
xhold3 code3_level vddl vss sg13g2_tiehi
.else
xhold3 code3_level vddl vss sg13g2_tielo
.endif
.if (floor(trim_hold/4) - 2*floor(trim_hold/8) > 0.5)
xhold2 code2_level vddl vss sg13g2_tiehi
.else
xhold2 code2_level vddl vss sg13g2_tielo
.endif
.if (floor(trim_hold/2) - 2*floor(trim_hold/4) > 0.5)
xhold1 code1_level vddl vss sg13g2_tiehi
.else
xhold1 code1_level vddl vss sg13g2_tielo
.endif
.if (trim_hold - 2*floor(trim_hold/2) > 0.5)
xhold0 code0_level vddl vss sg13g2_tiehi
.else
xhold0 code0_level vddl vss sg13g2_tielo
.endif
xholddone done_level vddl vss sg13g2_tiehi
* range_end follows the held code, as after a search that ended there
.if (trim_hold < 0.5 || trim_hold > 30.5)
xholdend range_end_level vddl vss sg13g2_tiehi
.else
xholdend range_end_level vddl vss sg13g2_tielo
.endif
* no search runs, so the comparator clock is stopped low
xholdclock cmp_clk_level vddl vss sg13g2_tielo

.endif

* output drivers
xdrive4 code4 code4_level vddl vss sg13g2_buf_2
xdrive3 code3 code3_level vddl vss sg13g2_buf_2
xdrive2 code2 code2_level vddl vss sg13g2_buf_2
xdrive1 code1 code1_level vddl vss sg13g2_buf_2
xdrive0 code0 code0_level vddl vss sg13g2_buf_2
xdrivedone done done_level vddl vss sg13g2_buf_2
xdriveend range_end range_end_level vddl vss sg13g2_buf_2
xdriveclock cmp_clk cmp_clk_level vddl vss sg13g2_buf_2

* estimated wire loads
xw1 clk vss cparasitic c=3f
xw2 rst_n vss cparasitic c=3f
xw3 trim_en vss cparasitic c=3f
xw4 bypass vss cparasitic c=3f
xw5 cmp vss cparasitic c=3f
xw6 code4 vss cparasitic c=5f
xw7 code3 vss cparasitic c=5f
xw8 code2 vss cparasitic c=5f
xw9 code1 vss cparasitic c=5f
xw10 code0 vss cparasitic c=5f
xw11 done vss cparasitic c=5f
xw12 range_end vss cparasitic c=5f
xw13 cmp_clk vss cparasitic c=5f
.ends trim_sar
