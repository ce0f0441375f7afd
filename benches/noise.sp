leyra-span noise figure after the trim search
.include harness.sp

* silent 50 ohm source and load, so the figure counts the amplifier's own noise
vsignal source 0 dc 0 ac 1
rsource source rfin 50 noisy=0
rload rfout 0 50 noisy=0

.include trim_first.sp

.control
noise v(rfout) vsignal lin 76 3.1g 10.6g
setplot noise1
wrdata noise.dat inoise_spectrum
.endc
.end
