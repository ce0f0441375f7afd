.param vdd=2.5 vddl=1.2 trim_hold=-1
.param bypass_on=0 bypass_rise=1 bypass_fall=2
.include ../cells/leyra_span.sp

* supplies ramp up during the search; once a code is held they are plain dc, because the corners of a
* flat pwl are still breakpoints, and one at 110 ns stopped the mode bench at ff_cold (time step too small)
.if (trim_hold < 0)
vcc vcc 0 dc {vdd} pwl(0 0 10n 0 110n {vdd})
vddl vddl 0 dc {vddl} pwl(0 0 10n 0 110n {vddl})
.else
vcc vcc 0 dc {vdd}
vddl vddl 0 dc {vddl}
.endif

* With a code held the comparator clock stays low, and the operating point leaves its sr latch
* balanced at about 0.59 V, where it draws 29 uA from vddl. A .nodeset is lost in gmin stepping,
* so the latch output starts from a decision by .ic.
.if (trim_hold >= 0)
.ic v(xtop.cmp)=0
.endif

* bench reference current with its own leakage and capacitance
iref 0 iref dc 100u
rirefleak iref 0 10meg
cirefpin iref 0 1p

* clock, reset and trim enable through 50 ohm with 100 ps edges
vclk clocksource 0 dc 0 pulse(0 {vddl} 50n 100p 100p 49.9n 100n)
rclk clocksource clk 50
vrst resetsource 0 dc {vddl} pwl(0 0 200n 0 200.1n {vddl})
rrst resetsource rst_n 50
vtrim trimsource 0 dc 0 pwl(0 0 500n 0 500.1n {vddl})
rtrim trimsource trim_en 50

* bypass through 50 ohm with 100 ps edges: low throughout unless bypass_on holds it high from the start,
* or bypass_rise and bypass_fall (in s, within the transient) place one pulse
vbypass bypasssource 0 dc {bypass_on > 0.5 ? vddl : 0}
+ pwl(0 {bypass_on > 0.5 ? vddl : 0} {bypass_rise} {bypass_on > 0.5 ? vddl : 0} {bypass_rise+100p} {vddl}
+ {bypass_fall} {vddl} {bypass_fall+100p} {bypass_on > 0.5 ? vddl : 0})
rbypass bypasssource bypass 50

* the macro, its logic outputs loaded by pad inputs
xtop rfin rfout vcc vddl 0 iref clk rst_n trim_en bypass code4 code3 code2 code1 code0 done range_end leyra_span
ccode4 code4 0 20f
ccode3 code3 0 20f
ccode2 code2 0 20f
ccode1 code1 0 20f
ccode0 code0 0 20f
cdone done 0 20f
crange_end range_end 0 20f
