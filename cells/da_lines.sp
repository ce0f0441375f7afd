.subckt da_lines pb0 b1 b2 b3 b4 pb5 ab0 ab5 pc0 c1 c2 c3 c4 pc5 ac0 ac5 vcc vss

* base line, m = 0.6 ends
xlbe0 pb0 b1 line_inductor l=0.424n
xlb1 b1 b2 line_inductor l=0.53n
xlb2 b2 b3 line_inductor l=0.53n
xlb3 b3 b4 line_inductor l=0.53n
xlbe5 b4 pb5 line_inductor l=0.424n
xlba0 ab0 vss line_inductor l=0.283n
xlba5 ab5 vss line_inductor l=0.283n

* collector line, m = 0.6 ends
xlce0 pc0 c1 line_inductor l=0.424n
xlc1 c1 c2 line_inductor l=0.53n
xlc2 c2 c3 line_inductor l=0.53n
xlc3 c3 c4 line_inductor l=0.53n
xlce5 c4 pc5 line_inductor l=0.424n
xlca0 ac0 vss line_inductor l=0.283n
xlca5 ac5 vss line_inductor l=0.283n
xchoke vcc pc0 choke

.ends da_lines
