* lumped line inductors and collector choke

.subckt line_inductor a b l=0.53n
.param w0 = {2*3.14159265*5.73e9}
rs a mid {w0*l/20}
l1 mid b {l}
* fixed rs and rp give q = 10 at 5.73 ghz and keep their noise in .noise
rp a b {20*w0*l}
.ends line_inductor

.subckt choke a b
rs a mid 2
l1 mid b 30n
rp a b 3k
.ends choke
