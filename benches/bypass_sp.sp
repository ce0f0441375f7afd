leyra-span s-parameters in bypass after the trim search
.include harness.sp

* 50 ohm ports
vrfin rfin 0 dc 0 ac 1 portnum 1 z0 50
vrfout rfout 0 dc 0 ac 0 portnum 2 z0 50

.include trim_first.sp

.control
* BYPASS high from t = 0, operating point included, with the trimmed code held
alterparam bypass_on = 1
reset
delete all

sp lin 300 0.1g 30g
wrdata sp.dat S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
