strongarm comparator alone and in the trim loop with trim_sar

.include ../cells/strongarm.sp
.include ../cells/trim_sar.sp

.param trim_hold = -1

* supplies
* the loop rail ramps at power-up, the lone comparator has its own rail for its current
vvddl vddl 0 pwl(0 0 20n {vddl})
valone alone_vddl 0 {vddl}

* clock, 10 MHz from 50 ohm
vclk clk_source 0 pulse(0 {vddl} 50n 100p 100p 49.9n 100n)
rclk clk_source clk 50

* comparator alone
* inp - inn is -5, +1, -1, +5 and -5 mV for 200 ns each, so every case after the first flips out
valone_inp alone_inp_source 0 0.7
valone_inn alone_inn_source 0 pwl(0 0.705 200n 0.705 201n 0.699 400n 0.699 401n 0.701
+ 600n 0.701 601n 0.695 800n 0.695 801n 0.705)
ralone_inp alone_inp_source alone_inp 7k
ralone_inn alone_inn_source alone_inn 7k
xalone alone_inp alone_inn clk alone_out alone_vddl 0 strongarm

* next stage of the lone comparator: trim_sar input bridge and one inverter
abridge_alone [alone_out] [alone_out_bit] alone_threshold
.model alone_threshold adc_bridge in_low={vddl/2} in_high={vddl/2} rise_delay=10p fall_delay=10p
xload_alone alone_out_inverted alone_out vddl 0 sg13g2_inv_1

* trim loop
vrst rst_source 0 pwl(0 0 200n 0 200.1n {vddl})
rrst rst_source rst_n 1k
vtrim trim_source 0 pwl(0 0 500n 0 500.1n {vddl})
rtrim trim_source trim_en 1k
xlogic clk rst_n trim_en 0 cmp cmp_clk code4 code3 code2 code1 code0 done range_end vddl 0 trim_sar
xloop vref sense cmp_clk cmp vddl 0 strongarm

* dac stand-in
* binary-weighted rppd from the code pins and a 2-unit load, so sense = vddl code / 39
xrdac4 code4 sense 0 rppd w=0.5u l=77u
xrdac3 code3 sense 0 rppd w=0.5u l=154u
xrdac2 code2 sense 0 rppd w=0.5u l=308u
xrdac1 code1 sense 0 rppd w=0.5u l=616u
xrdac0 code0 sense 0 rppd w=0.5u l=1232u
xrdacload sense 0 0 rppd w=0.5u l=154u

* reference at code 22.5, so the search must end at 22
vref ref_source 0 {vddl*22.5/39}
rref ref_source vref 16k

.control
save clk trim_en alone_out alone_vddl valone#branch vref sense cmp done code4 code3 code2 code1 code0 vddl
tran 0.1n 3000n

* decisions just before the next case
meas tran alone_m5mv find v(alone_out) at=195n
meas tran alone_p1mv find v(alone_out) at=395n
meas tran alone_m1mv find v(alone_out) at=595n
meas tran alone_p5mv find v(alone_out) at=795n
meas tran alone_vddl find v(alone_vddl) at=795n
let half = alone_vddl/2
let dec_m5mv = alone_m5mv gt half
let dec_p1mv = alone_p1mv gt half
let dec_m1mv = alone_m1mv gt half
let dec_p5mv = alone_p5mv gt half
print dec_p1mv dec_m1mv dec_p5mv dec_m5mv

* clock to out at the flipping edges
meas tran clock_p1mv when v(clk)=$&half rise=3
meas tran out_p1mv when v(alone_out)=$&half rise=1 td=200n
meas tran clock_m1mv when v(clk)=$&half rise=5
meas tran out_m1mv when v(alone_out)=$&half fall=1 td=400n
meas tran clock_p5mv when v(clk)=$&half rise=7
meas tran out_p5mv when v(alone_out)=$&half rise=1 td=600n
meas tran clock_m5mv when v(clk)=$&half rise=9
meas tran out_m5mv when v(alone_out)=$&half fall=1 td=800n
let tpd_p1mv_ns = (out_p1mv - clock_p1mv)*1e9
let tpd_m1mv_ns = (out_m1mv - clock_m1mv)*1e9
let tpd_p5mv_ns = (out_p5mv - clock_p5mv)*1e9
let tpd_m5mv_ns = (out_m5mv - clock_m5mv)*1e9
print tpd_p1mv_ns tpd_m1mv_ns tpd_p5mv_ns tpd_m5mv_ns

* comparator supply current over eight decisions
meas tran alone_current avg i(valone) from=200n to=1000n
let i_vddl_ua = -alone_current*1e6
print i_vddl_ua

* search result
meas tran trim_start when v(trim_en)=$&half rise=1
meas tran trim_done when v(done)=$&half rise=1
meas tran bit4 find v(code4) at=2990n
meas tran bit3 find v(code3) at=2990n
meas tran bit2 find v(code2) at=2990n
meas tran bit1 find v(code1) at=2990n
meas tran bit0 find v(code0) at=2990n
meas tran done_level find v(done) at=2990n
meas tran sense_final find v(sense) at=2990n
meas tran vref_final find v(vref) at=2990n
let code_final = 16*(bit4 gt half) + 8*(bit3 gt half) + 4*(bit2 gt half) + 2*(bit1 gt half) + (bit0 gt half)
let code_expected = 22
let done_final = done_level gt half
let trim_cycles = (trim_done - trim_start)/100n
let sense_margin_mv = (vref_final - sense_final)*1e3
print code_final code_expected done_final trim_cycles sense_margin_mv

* held code
* the Icarus shim runs once a session, so the found code is held by tie cells after reset
alterparam trim_hold = $&code_final
reset
tran 0.1n 100n
meas tran held4 find v(code4) at=90n
meas tran held3 find v(code3) at=90n
meas tran held2 find v(code2) at=90n
meas tran held1 find v(code1) at=90n
meas tran held0 find v(code0) at=90n
meas tran held_done find v(done) at=90n
meas tran held_vddl find v(vddl) at=90n
let half = held_vddl/2
let code_held = 16*(held4 gt half) + 8*(held3 gt half) + 4*(held2 gt half) + 2*(held1 gt half) + (held0 gt half)
let done_held = held_done gt half
print code_held done_held
.endc

.end
