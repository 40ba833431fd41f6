flip-flop ring start, kit cells standing in for olt_dff_1 and olt_dly2_1
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.param vdd=1.2
.temp 25

* toggle flip-flop with Qd, one dlygate4sd3_1 standing in for olt_dly2_1
.subckt core q qd clk vdd vss
xff q clk d vdd vdd vss sg13g2_dfrbpq_1
xinv d q vdd vss sg13g2_inv_1
xdly qd q vdd vss sg13g2_dlygate4sd3_1
.ends

* edge detector of the plan, AND(OR(Q, Qd), NAND(Q, Qd))
.subckt detect x q qd vdd vss
xor or q qd vdd vss sg13g2_or2_1
xnand nand q qd vdd vss sg13g2_nand2_1
xand x or nand vdd vss sg13g2_and2_1
.ends

* ring d: the clock pulse is the gap between Qd1 (two delay cells after Q, the loop delay) and Qd2 (one more, the
* pulse width), so it does not depend on the flip-flop's answer, and start's buffered rising edge adds one pulse
.subckt ringd q qd1 x p clk start vdd vss
xff q clk d vdd vdd vss sg13g2_dfrbpq_1
xinv d q vdd vss sg13g2_inv_1
xloop1 qmid q vdd vss sg13g2_dlygate4sd3_1
xloop2 qd1 qmid vdd vss sg13g2_dlygate4sd3_1
xwidth qd2 qd1 vdd vss sg13g2_dlygate4sd3_1
xdet x qd1 qd2 vdd vss detect
xbuf1 startn start vdd vss sg13g2_inv_1
xbuf2 startb startn vdd vss sg13g2_inv_1
xdly startd startb vdd vss sg13g2_dlygate4sd3_1
xnot startdn startd vdd vss sg13g2_inv_1
xpulse p startb startdn vdd vss sg13g2_and2_1
xclk clk x p vdd vss sg13g2_or2_1
.ends

vdd vdd 0 {vdd}

* start from a pad: 2 ns edges, high from 4 ns to 100 ns
vstart start 0 pwl(0 0 2n 0 4n {vdd} 100n {vdd} 102n 0)
vshort short 0 pwl(0 0 2n 0 2.05n {vdd} 2.35n {vdd} 2.4n 0)

* a: start ORed into CLK
xa qa qda clka vdd 0 core
xadet xa qa qda vdd 0 detect
xaor clka xa start vdd 0 sg13g2_or2_1

* b: start on a spare input of the detector's OR
xb qb qdb clkb vdd 0 core
xbor orb qb qdb start vdd 0 sg13g2_or3_1
xbnand nandb qb qdb vdd 0 sg13g2_nand2_1
xband clkb orb nandb vdd 0 sg13g2_and2_1

* c: start's rising edge made into a pulse one delay cell long
xc qc qdc clkc vdd 0 core
xcdet xc qc qdc vdd 0 detect
xcdly startd start vdd 0 sg13g2_dlygate4sd3_1
xcinv startn startd vdd 0 sg13g2_inv_1
xcand pulse start startn vdd 0 sg13g2_and2_1
xcor clkc xc pulse vdd 0 sg13g2_or2_1

* s: as a, with a 300 ps start pulse
xs qs qds clks vdd 0 core
xsdet xs qs qds vdd 0 detect
xsor clks xs short vdd 0 sg13g2_or2_1

* d: ring d with the slow start
xringd qd qd1d xd pd clkd start vdd 0 ringd

* h: ring d with start already high at power-up
vstarth starth 0 {vdd}
xringh qh qd1h xh ph clkh starth vdd 0 ringd

* t0 to t7: ring d with start falling at 80 ns and rising again at 160 ns plus 0.45 ns a copy, so that the
* second rising edge meets the running ring at eight phases
vstartt0 startt0 0 pwl(0 0 2n 0 4n {vdd} 80n {vdd} 82n 0 160.00n 0 162.00n {vdd})
vstartt1 startt1 0 pwl(0 0 2n 0 4n {vdd} 80n {vdd} 82n 0 160.45n 0 162.45n {vdd})
vstartt2 startt2 0 pwl(0 0 2n 0 4n {vdd} 80n {vdd} 82n 0 160.90n 0 162.90n {vdd})
vstartt3 startt3 0 pwl(0 0 2n 0 4n {vdd} 80n {vdd} 82n 0 161.35n 0 163.35n {vdd})
vstartt4 startt4 0 pwl(0 0 2n 0 4n {vdd} 80n {vdd} 82n 0 161.80n 0 163.80n {vdd})
vstartt5 startt5 0 pwl(0 0 2n 0 4n {vdd} 80n {vdd} 82n 0 162.25n 0 164.25n {vdd})
vstartt6 startt6 0 pwl(0 0 2n 0 4n {vdd} 80n {vdd} 82n 0 162.70n 0 164.70n {vdd})
vstartt7 startt7 0 pwl(0 0 2n 0 4n {vdd} 80n {vdd} 82n 0 163.15n 0 165.15n {vdd})
xringt0 qt0 qd1t0 xt0 pt0 clkt0 startt0 vdd 0 ringd
xringt1 qt1 qd1t1 xt1 pt1 clkt1 startt1 vdd 0 ringd
xringt2 qt2 qd1t2 xt2 pt2 clkt2 startt2 vdd 0 ringd
xringt3 qt3 qd1t3 xt3 pt3 clkt3 startt3 vdd 0 ringd
xringt4 qt4 qd1t4 xt4 pt4 clkt4 startt4 vdd 0 ringd
xringt5 qt5 qd1t5 xt5 pt5 clkt5 startt5 vdd 0 ringd
xringt6 qt6 qd1t6 xt6 pt6 clkt6 startt6 vdd 0 ringd
xringt7 qt7 qd1t7 xt7 pt7 clkt7 startt7 vdd 0 ringd

.ic v(qa)=0 v(qda)=0 v(clka)=0 v(qb)=0 v(qdb)=0 v(clkb)=0
.ic v(qc)=0 v(qdc)=0 v(clkc)=0 v(qs)=0 v(qds)=0 v(clks)=0
.ic v(qd)=0 v(qd1d)=0 v(clkd)=0 v(qh)=0 v(qd1h)=0 v(clkh)=0
.ic v(qt0)=0 v(qd1t0)=0 v(clkt0)=0 v(qt1)=0 v(qd1t1)=0 v(clkt1)=0
.ic v(qt2)=0 v(qd1t2)=0 v(clkt2)=0 v(qt3)=0 v(qd1t3)=0 v(clkt3)=0
.ic v(qt4)=0 v(qd1t4)=0 v(clkt4)=0 v(qt5)=0 v(qd1t5)=0 v(clkt5)=0
.ic v(qt6)=0 v(qd1t6)=0 v(clkt6)=0 v(qt7)=0 v(qd1t7)=0 v(clkt7)=0

.control
tran 10p 500n
set wr_singlescale
set wr_vecnames
wrdata ring_start.txt v(start) v(short) v(pulse) v(qa) v(qda) v(clka) v(qb) v(qdb) v(clkb) v(qc) v(qdc) v(clkc) v(qs) v(qds) v(clks)
+ v(qd) v(qd1d) v(xd) v(pd) v(clkd) v(starth) v(qh) v(qd1h) v(ph) v(clkh)
+ v(startt0) v(qt0) v(pt0) v(clkt0) v(startt1) v(qt1) v(pt1) v(clkt1) v(startt2) v(qt2) v(pt2) v(clkt2)
+ v(startt3) v(qt3) v(pt3) v(clkt3) v(startt4) v(qt4) v(pt4) v(clkt4) v(startt5) v(qt5) v(pt5) v(clkt5)
+ v(startt6) v(qt6) v(pt6) v(clkt6) v(startt7) v(qt7) v(pt7) v(clkt7)
.endc
.end
