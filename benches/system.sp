leyra-span whole circuit: power-up, trim search, then a -30 dBm tone at 6.5 GHz
.include harness.sp

* -30 dBm available from 50 ohm, switched on 8 ns before the end, once the search has ended
vsignal source 0 dc 0 sin(0 0.0200000 6.5g 3.192u)
rsource source rfin 50
rload rfout 0 50

* edges every 5 ps during the tone keep the time step fine there and coarse during the search
vtick tick 0 dc 0 pulse(0 1 3.192u 5p 5p 0 10p)
rtick tick 0 1k

.control
save v(source) v(rfout)
.endc

.include trim_search.sp

.control
wrdata system.dat v(source) v(rfout)
.endc
.end
