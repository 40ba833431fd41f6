flip-flop ring power-up, kit cells standing in for olt_dff_1 and olt_dly2_1, with and without the start gate
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.param vdd=1.2
.temp 25

* ring d: CLK = OR(XOR(Qd1, Qd2), P), the ring of the start study
.subckt ringd q qd1 qd2 clk startb start vdd vss
xff q clk d vdd vdd vss sg13g2_dfrbpq_1
xinv d q vdd vss sg13g2_inv_1
xloop1 qmid q vdd vss sg13g2_dlygate4sd3_1
xloop2 qd1 qmid vdd vss sg13g2_dlygate4sd3_1
xwidth qd2 qd1 vdd vss sg13g2_dlygate4sd3_1
xor or qd1 qd2 vdd vss sg13g2_or2_1
xnand nand qd1 qd2 vdd vss sg13g2_nand2_1
xand x or nand vdd vss sg13g2_and2_1
xbuf1 startn start vdd vss sg13g2_inv_1
xbuf2 startb startn vdd vss sg13g2_inv_1
xdly startd startb vdd vss sg13g2_dlygate4sd3_1
xnot startdn startd vdd vss sg13g2_inv_1
xpulse p startb startdn vdd vss sg13g2_and2_1
xclk clk x p vdd vss sg13g2_or2_1
.ends

* ring e: as ring d with the detector gated by the buffered start level, CLK = OR(AND3(OR, NAND, startb), P)
.subckt ringe q qd1 qd2 clk startb start vdd vss
xff q clk d vdd vdd vss sg13g2_dfrbpq_1
xinv d q vdd vss sg13g2_inv_1
xloop1 qmid q vdd vss sg13g2_dlygate4sd3_1
xloop2 qd1 qmid vdd vss sg13g2_dlygate4sd3_1
xwidth qd2 qd1 vdd vss sg13g2_dlygate4sd3_1
xor or qd1 qd2 vdd vss sg13g2_or2_1
xnand nand qd1 qd2 vdd vss sg13g2_nand2_1
xand x or nand startb vdd vss sg13g2_and3_1
xbuf1 startn start vdd vss sg13g2_inv_1
xbuf2 startb startn vdd vss sg13g2_inv_1
xdly startd startb vdd vss sg13g2_dlygate4sd3_1
xnot startdn startd vdd vss sg13g2_inv_1
xpulse p startb startdn vdd vss sg13g2_and2_1
xclk clk x p vdd vss sg13g2_or2_1
.ends

vdd vdd 0 {vdd}

* power-up: supply ramps of 1 ns and 10 ns, start low for 30 ns after the ramp, high for 40 ns, low for 30 ns
vdd1 vdd_1 0 pwl(0 0 1n {vdd})
vstart1 start_1 0 pwl(0 0 31n 0 33n {vdd} 73n {vdd} 75n 0)
xd1 q_d1 qd1_d1 qd2_d1 clk_d1 startb_d1 start_1 vdd_1 0 ringd
xe1 q_e1 qd1_e1 qd2_e1 clk_e1 startb_e1 start_1 vdd_1 0 ringe
vdd10 vdd_10 0 pwl(0 0 10n {vdd})
vstart10 start_10 0 pwl(0 0 40n 0 42n {vdd} 82n {vdd} 84n 0)
xd10 q_d10 qd1_d10 qd2_d10 clk_d10 startb_d10 start_10 vdd_10 0 ringd
xe10 q_e10 qd1_e10 qd2_e10 clk_e10 startb_e10 start_10 vdd_10 0 ringe

* power-up states: supply steady, (Q, Qd1, Qd2) set at time 0, start low for 30 ns, high for 40 ns, low for 30 ns
vstarts start_s 0 pwl(0 0 30n 0 32n {vdd} 72n {vdd} 74n 0)
xes000 q_es000 qd1_es000 qd2_es000 clk_es000 startb_es000 start_s vdd 0 ringe
xes001 q_es001 qd1_es001 qd2_es001 clk_es001 startb_es001 start_s vdd 0 ringe
xes010 q_es010 qd1_es010 qd2_es010 clk_es010 startb_es010 start_s vdd 0 ringe
xes011 q_es011 qd1_es011 qd2_es011 clk_es011 startb_es011 start_s vdd 0 ringe
xes100 q_es100 qd1_es100 qd2_es100 clk_es100 startb_es100 start_s vdd 0 ringe
xes101 q_es101 qd1_es101 qd2_es101 clk_es101 startb_es101 start_s vdd 0 ringe
xes110 q_es110 qd1_es110 qd2_es110 clk_es110 startb_es110 start_s vdd 0 ringe
xes111 q_es111 qd1_es111 qd2_es111 clk_es111 startb_es111 start_s vdd 0 ringe

* the flip-flop's slave latch agrees with Q, and the cells that drive Qd1 and Qd2 agree with their outputs, so no
* set node is overridden at time 0 by its own driver
.ic v(q_es000)=0 v(xes000.xff.net5)=0 v(xes000.xff.net1)={vdd} v(xes000.xff.net2)={vdd}
.ic v(qd1_es000)=0 v(xes000.xloop2.net1)={vdd} v(xes000.xloop2.net2)=0 v(xes000.xloop2.net3)={vdd}
.ic v(qd2_es000)=0 v(xes000.xwidth.net1)={vdd} v(xes000.xwidth.net2)=0 v(xes000.xwidth.net3)={vdd}
.ic v(q_es001)=0 v(xes001.xff.net5)=0 v(xes001.xff.net1)={vdd} v(xes001.xff.net2)={vdd}
.ic v(qd1_es001)=0 v(xes001.xloop2.net1)={vdd} v(xes001.xloop2.net2)=0 v(xes001.xloop2.net3)={vdd}
.ic v(qd2_es001)={vdd} v(xes001.xwidth.net1)=0 v(xes001.xwidth.net2)={vdd} v(xes001.xwidth.net3)=0
.ic v(q_es010)=0 v(xes010.xff.net5)=0 v(xes010.xff.net1)={vdd} v(xes010.xff.net2)={vdd}
.ic v(qd1_es010)={vdd} v(xes010.xloop2.net1)=0 v(xes010.xloop2.net2)={vdd} v(xes010.xloop2.net3)=0
.ic v(qd2_es010)=0 v(xes010.xwidth.net1)={vdd} v(xes010.xwidth.net2)=0 v(xes010.xwidth.net3)={vdd}
.ic v(q_es011)=0 v(xes011.xff.net5)=0 v(xes011.xff.net1)={vdd} v(xes011.xff.net2)={vdd}
.ic v(qd1_es011)={vdd} v(xes011.xloop2.net1)=0 v(xes011.xloop2.net2)={vdd} v(xes011.xloop2.net3)=0
.ic v(qd2_es011)={vdd} v(xes011.xwidth.net1)=0 v(xes011.xwidth.net2)={vdd} v(xes011.xwidth.net3)=0
.ic v(q_es100)={vdd} v(xes100.xff.net5)={vdd} v(xes100.xff.net1)=0 v(xes100.xff.net2)=0
.ic v(qd1_es100)=0 v(xes100.xloop2.net1)={vdd} v(xes100.xloop2.net2)=0 v(xes100.xloop2.net3)={vdd}
.ic v(qd2_es100)=0 v(xes100.xwidth.net1)={vdd} v(xes100.xwidth.net2)=0 v(xes100.xwidth.net3)={vdd}
.ic v(q_es101)={vdd} v(xes101.xff.net5)={vdd} v(xes101.xff.net1)=0 v(xes101.xff.net2)=0
.ic v(qd1_es101)=0 v(xes101.xloop2.net1)={vdd} v(xes101.xloop2.net2)=0 v(xes101.xloop2.net3)={vdd}
.ic v(qd2_es101)={vdd} v(xes101.xwidth.net1)=0 v(xes101.xwidth.net2)={vdd} v(xes101.xwidth.net3)=0
.ic v(q_es110)={vdd} v(xes110.xff.net5)={vdd} v(xes110.xff.net1)=0 v(xes110.xff.net2)=0
.ic v(qd1_es110)={vdd} v(xes110.xloop2.net1)=0 v(xes110.xloop2.net2)={vdd} v(xes110.xloop2.net3)=0
.ic v(qd2_es110)=0 v(xes110.xwidth.net1)={vdd} v(xes110.xwidth.net2)=0 v(xes110.xwidth.net3)={vdd}
.ic v(q_es111)={vdd} v(xes111.xff.net5)={vdd} v(xes111.xff.net1)=0 v(xes111.xff.net2)=0
.ic v(qd1_es111)={vdd} v(xes111.xloop2.net1)=0 v(xes111.xloop2.net2)={vdd} v(xes111.xloop2.net3)=0
.ic v(qd2_es111)={vdd} v(xes111.xwidth.net1)=0 v(xes111.xwidth.net2)={vdd} v(xes111.xwidth.net3)=0

* restart: start high from 4 ns, low at 30 ns for the named time between 100 ps edges, then high again
vstartr0p2 start_r0p2 0 pwl(0 0 2n 0 4n {vdd} 29.95n {vdd} 30.05n 0 30.15n 0 30.25n {vdd})
xer0p2 q_er0p2 qd1_er0p2 qd2_er0p2 clk_er0p2 startb_er0p2 start_r0p2 vdd 0 ringe
vstartr0p5 start_r0p5 0 pwl(0 0 2n 0 4n {vdd} 29.95n {vdd} 30.05n 0 30.45n 0 30.55n {vdd})
xer0p5 q_er0p5 qd1_er0p5 qd2_er0p5 clk_er0p5 startb_er0p5 start_r0p5 vdd 0 ringe
vstartr1 start_r1 0 pwl(0 0 2n 0 4n {vdd} 29.95n {vdd} 30.05n 0 30.95n 0 31.05n {vdd})
xer1 q_er1 qd1_er1 qd2_er1 clk_er1 startb_er1 start_r1 vdd 0 ringe
vstartr2 start_r2 0 pwl(0 0 2n 0 4n {vdd} 29.95n {vdd} 30.05n 0 31.95n 0 32.05n {vdd})
xer2 q_er2 qd1_er2 qd2_er2 clk_er2 startb_er2 start_r2 vdd 0 ringe
vstartr5 start_r5 0 pwl(0 0 2n 0 4n {vdd} 29.95n {vdd} 30.05n 0 34.95n 0 35.05n {vdd})
xer5 q_er5 qd1_er5 qd2_er5 clk_er5 startb_er5 start_r5 vdd 0 ringe

.control
tran 2p 114n 0 2p
set wr_singlescale
set wr_vecnames
wrdata ring_powerup.txt v(vdd_1) v(start_1) v(vdd_10) v(start_10) v(start_s) v(q_d1)
+ v(qd1_d1) v(qd2_d1) v(clk_d1) v(q_e1) v(qd1_e1) v(qd2_e1)
+ v(clk_e1) v(q_d10) v(qd1_d10) v(qd2_d10) v(clk_d10) v(q_e10)
+ v(qd1_e10) v(qd2_e10) v(clk_e10) v(q_es000) v(qd1_es000) v(qd2_es000)
+ v(clk_es000) v(q_es001) v(qd1_es001) v(qd2_es001) v(clk_es001) v(q_es010)
+ v(qd1_es010) v(qd2_es010) v(clk_es010) v(q_es011) v(qd1_es011) v(qd2_es011)
+ v(clk_es011) v(q_es100) v(qd1_es100) v(qd2_es100) v(clk_es100) v(q_es101)
+ v(qd1_es101) v(qd2_es101) v(clk_es101) v(q_es110) v(qd1_es110) v(qd2_es110)
+ v(clk_es110) v(q_es111) v(qd1_es111) v(qd2_es111) v(clk_es111) v(start_r0p2)
+ v(startb_er0p2) v(q_er0p2) v(qd1_er0p2) v(qd2_er0p2) v(clk_er0p2) v(start_r0p5)
+ v(startb_er0p5) v(q_er0p5) v(qd1_er0p5) v(qd2_er0p5) v(clk_er0p5) v(start_r1)
+ v(startb_er1) v(q_er1) v(qd1_er1) v(qd2_er1) v(clk_er1) v(start_r2)
+ v(startb_er2) v(q_er2) v(qd1_er2) v(qd2_er2) v(clk_er2) v(start_r5)
+ v(startb_er5) v(q_er5) v(qd1_er5) v(qd2_er5) v(clk_er5)
.endc
.end
