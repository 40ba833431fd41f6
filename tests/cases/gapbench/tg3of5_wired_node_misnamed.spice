* olt_tg3of5_1 stand-in for the gap bench's tests whose wired node is named WX, not W, so the bench's
* source on xdut.W reaches a node of its own and Y does not follow the sweep. Otherwise as tg3of5_standin.spice.
.subckt olt_tg3of5_1 A B C D E Y VDD VSS
bcount count VSS V = (v(a,vss) + v(b,vss) + v(c,vss) + v(d,vss) + v(e,vss)) / v(vdd,vss)
boffset offset VSS V = {order} * {spread} * (v(a,vss) + 2*v(b,vss) + 4*v(c,vss) + 8*v(d,vss) + 16*v(e,vss)) / v(vdd,vss)
bdrive drive VSS V = pwl(v(count,vss), 0,{level0}, 1,{level1}, 2,{level2}, 3,{level3}, 4,{level4}, 5,{level5}) + v(offset,vss)
rdrive drive WX 1k
bsense Y VSS V = max(0, min(v(vdd,vss), v(wx,vss) - 100 * (v(wx,vss) - {trip})))
bsupply VDD VSS I = 1e-6 * (pwl(v(count,vss), 0,0, 1,50, 2,80, 3,90, 4,60, 5,0) + 1000 * v(offset,vss))
.ends
