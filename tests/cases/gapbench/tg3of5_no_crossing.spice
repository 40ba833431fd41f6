* olt_tg3of5_1 stand-in for the gap bench's tests whose Y is held at VDD, so V(Y) never crosses V(W)
.subckt olt_tg3of5_1 A B C D E Y VDD VSS
bcount count VSS V = (v(a,vss) + v(b,vss) + v(c,vss) + v(d,vss) + v(e,vss)) / v(vdd,vss)
bdrive drive VSS V = pwl(v(count,vss), 0,1.2, 1,1.1, 2,0.8, 3,0.45, 4,0.1, 5,0)
rdrive drive W 1k
bsense Y VSS V = v(vdd,vss)
.ends
