* ---------------------------------------------------------------------------
* phase_gen.spice  eight-phase 12.5% duty LO generator
* ---------------------------------------------------------------------------

* ===========================================================================
* TSPC flip-flop, positive edge
* ===========================================================================
* qn is the dynamic third stage, NOT d, and drives the phase driver
* directly. Reset is applied at d, which keeps two PMOS in the input stack
* for ss_cold at 3 GHz.
.subckt pg_dff d clk qn set_b clear vdd vss

* input latch, x = NOT d while clk is low
xp1  n1 d   vdd vdd sg13_lv_pmos w=6u   l=0.13u ng=2  $ x rises within a short clk low
xp2  x  clk n1  vdd sg13_lv_pmos w=6u   l=0.13u ng=2  $ same as xp1, series pair
xn1  x  d   vss vss sg13_lv_nmos w=2u   l=0.13u ng=1  $ x falls within clk high

* precharged stage
xp3  y  clk vdd vdd sg13_lv_pmos w=4u   l=0.13u ng=1  $ precharge within half a 3 GHz period
xn2  y  x   n2  vss sg13_lv_nmos w=8u   l=0.13u ng=2  $ fast y fall, y low before d moves
xn3  n2 clk vss vss sg13_lv_nmos w=8u   l=0.13u ng=2  $ same as xn2, series pair

* output stage
* Clocked NMOS is placed at qn so that n3 is already low at the rising clk
* and the qn fall does not wait for charge sharing.
xp4  qn y   vdd vdd sg13_lv_pmos w=16u  l=0.13u ng=4  $ qn rise into the driver input
xn4  qn clk n3  vss sg13_lv_nmos w=8u   l=0.13u ng=2  $ qn fall, one stage after clk
xn5  n3 y   vss vss sg13_lv_nmos w=8u   l=0.13u ng=2  $ same as xn4, series pair

* static reset of qn
* lo_rst holds clk low, so y is precharged and both output devices are off.
* These two then set qn alone, and every node is defined in DC. Each
* flip-flop carries both, one tied off, so every qn sees the same load.
xp6  qn set_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1  $ holds only, never fights
xn6  qn clear vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ as xp6

.ends pg_dff

* ===========================================================================
* Non-overlap phase driver
* ===========================================================================
* Two inverters. The gap comes from the TSPC, where qn falls one stage
* after clk and qn rises two stages after it. The first stage ratio trims
* that gap at the line to about 15 ps at tt.
.subckt pg_drv in out vdd vss
xp1  mid in  vdd vdd sg13_lv_pmos w=20u  l=0.13u ng=4  $ mid rise sets the lo fall, gap trim
xn1  mid in  vss vss sg13_lv_nmos w=12u  l=0.13u ng=4  $ fanout 4 into the last stage
xp2  out mid vdd vdd sg13_lv_pmos w=64u  l=0.13u ng=16 $ 300 fF line, rise below 40 ps at ss
xn2  out mid vss vss sg13_lv_nmos w=32u  l=0.13u ng=8  $ area for edge matching
.ends pg_drv

* ===========================================================================
* Small gates for d and the ring restore logic
* ===========================================================================
.subckt pg_nand2 a b out vdd vss
xp1  out a   vdd vdd sg13_lv_pmos w=4u   l=0.13u ng=1  $ d rise, x falls within clk high
xp2  out b   vdd vdd sg13_lv_pmos w=4u   l=0.13u ng=1  $ same as xp1
xn1  out a   n1  vss sg13_lv_nmos w=8u   l=0.13u ng=2  $ d falls early in clk low
xn2  n1  b   vss vss sg13_lv_nmos w=8u   l=0.13u ng=2  $ series pair
.ends pg_nand2

.subckt pg_inv in out vdd vss
xp1  out in  vdd vdd sg13_lv_pmos w=4u   l=0.13u ng=1  $ drives one 8u PMOS or nine resets
xn1  out in  vss vss sg13_lv_nmos w=2u   l=0.13u ng=1  $ balanced with xp1
.ends pg_inv

* Ratioed OR of the seven inverted phases, d0 = OR(qn0..qn6), high in reset.
* Any low input pulls d0 up through one PMOS, so the token in ff0 raises d0
* within two gate delays of its qn. A CMOS tree takes four, which is too
* slow for ss_cold at 3 GHz.
.subckt pg_any a b c d e f g rstb out vdd vss
xp0  out a    vdd vdd sg13_lv_pmos w=8u   l=0.13u ng=2  $ each input alone holds d0 near vdd
xp1  out b    vdd vdd sg13_lv_pmos w=8u   l=0.13u ng=2  $ same as xp0
xp2  out c    vdd vdd sg13_lv_pmos w=8u   l=0.13u ng=2  $ same as xp0
xp3  out d    vdd vdd sg13_lv_pmos w=8u   l=0.13u ng=2  $ same as xp0
xp4  out e    vdd vdd sg13_lv_pmos w=8u   l=0.13u ng=2  $ same as xp0
xp5  out f    vdd vdd sg13_lv_pmos w=8u   l=0.13u ng=2  $ same as xp0
xp6  out g    vdd vdd sg13_lv_pmos w=8u   l=0.13u ng=2  $ same as xp0
xpr  out rstb vdd vdd sg13_lv_pmos w=8u   l=0.13u ng=2  $ reset holds d0 high
xnl  out vdd  vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1  $ pull-down, d0 low in 100 ps at ss
.ends pg_any

* ===========================================================================
* phase_gen
* ===========================================================================
.subckt phase_gen clk_in lo_rst lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 vdd vss

* clock input, AC-coupled and self-biased
* The bias divider holds g1 a few mV below the trip point of the first
* inverter, so s1 idles about 0.1 V above the trip point of the second
* inverter and a stopped clock leaves clk high. Every qn is then driven.
xcin  clk_in g1 cap_cmim w=18u l=18u                   $ 0.49 pF, 133 ohm at 2.4 GHz
xrfb  g1 s1 vss rppd w=0.5u l=10u                      $ 5 kohm, bias settles in 2.5 ns
xrdn  g1 vss vss rppd w=0.5u l=48u                     $ 25 kohm, one fifth of the feedback current
* lo_rst pulls g1 to vdd, so s1 is low and the clock net is held low. Only
* the bias resistors oppose it, and the clock path itself is unchanged.
xpg1  g1 hold_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ about 0.3 mA against 5 kohm in reset
xpi1  s1 g1 vdd vdd sg13_lv_pmos w=24u  l=0.2u  ng=4   $ L 0.2 for gain at the trip point
xni1  s1 g1 vss vss sg13_lv_nmos w=12u  l=0.2u  ng=2   $ drives 100 fF of s2
xpi2  s2 s1 vdd vdd sg13_lv_pmos w=32u  l=0.2u  ng=8   $ same ratio and L as s1, trips track
xni2  s2 s1 vss vss sg13_lv_nmos w=16u  l=0.2u  ng=4   $ fanout 3 into the clock driver

* shared clock net
xpi3  clk s2 vdd vdd sg13_lv_pmos w=64u  l=0.13u ng=16 $ about 400 fF of clock gates and wire
xni3  clk s2 vss vss sg13_lv_nmos w=32u  l=0.13u ng=8  $ balanced with xpi3
xwclk clk vss cparasitic c=50f                         $ clock spine past eleven flip-flops

* static reset
* lo_rst acts at once on the clock and on every qn, so the LO lines hold
* phase 0 while it is high, in DC too. The synchroniser still times the
* release of the ring.
xhold1 lo_rst hold_b vdd vss pg_inv
xhold2 hold_b hold   vdd vss pg_inv                     $ eleven clear gates

* reset synchroniser
* The second stage takes the inverted output of the first, so its own qn
* sits low outside reset. A TSPC qn that stays high dips at every rising
* clk, and that dip would reach the reset of the ring.
xsync1 lo_rst  clk sync1n vdd    hold vdd vss pg_dff
xsync2 sync1n  clk sync2n hold_b vss  vdd vss pg_dff
xrbuf  sync2n  rstb vdd vss pg_inv                     $ nine d gates

* ring, token on qn high
* d1..d7 come from equal NAND2 gates with rstb, so reset holds d high.
xff0  d0  clk qn0 hold_b vss  vdd vss pg_dff
xff1  d1  clk qn1 vdd    hold vdd vss pg_dff
xff2  d2  clk qn2 vdd    hold vdd vss pg_dff
xff3  d3  clk qn3 vdd    hold vdd vss pg_dff
xff4  d4  clk qn4 vdd    hold vdd vss pg_dff
xff5  d5  clk qn5 vdd    hold vdd vss pg_dff
xff6  d6  clk qn6 vdd    hold vdd vss pg_dff
xff7  d7  clk qn7 vdd    hold vdd vss pg_dff

xdd1  qn0  rstb d1 vdd vss pg_nand2
xdd2  qn1  rstb d2 vdd vss pg_nand2
xdd3  qn2  rstb d3 vdd vss pg_nand2
xdd4  qn3  rstb d4 vdd vss pg_nand2
xdd5  qn4  rstb d5 vdd vss pg_nand2
xdd6  qn5  rstb d6 vdd vss pg_nand2
xdd7  qn6  rstb d7 vdd vss pg_nand2

* restore, a token enters ff0 only while qn0..qn6 are all low
* Any state is one-hot again within eight clocks. Every qn drives one
* equal inverter, so the restore logic loads all phases alike.
xinv0 qn0 r0 vdd vss pg_inv
xinv1 qn1 r1 vdd vss pg_inv
xinv2 qn2 r2 vdd vss pg_inv
xinv3 qn3 r3 vdd vss pg_inv
xinv4 qn4 r4 vdd vss pg_inv
xinv5 qn5 r5 vdd vss pg_inv
xinv6 qn6 r6 vdd vss pg_inv
xinv7 qn7 r7 vdd vss pg_inv
xany  r0 r1 r2 r3 r4 r5 r6 rstb d0 vdd vss pg_any

* dummy loads on qn7 and r7
* The dummy flip-flop has its clk tied high, so its d presents the same
* gates but it never switches. A clocked dummy would take the token after
* phase 7 and slow the two clk edges that follow.
xdd8  qn7  rstb d8 vdd vss pg_nand2
xffd  d8   vdd qnd vdd    hold vdd vss pg_dff
xpdum vdd r7 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2     $ one pg_any input

* phase drivers
xdrv0 qn0 lo0 vdd vss pg_drv
xdrv1 qn1 lo1 vdd vss pg_drv
xdrv2 qn2 lo2 vdd vss pg_drv
xdrv3 qn3 lo3 vdd vss pg_drv
xdrv4 qn4 lo4 vdd vss pg_drv
xdrv5 qn5 lo5 vdd vss pg_drv
xdrv6 qn6 lo6 vdd vss pg_drv
xdrv7 qn7 lo7 vdd vss pg_drv

.ends phase_gen
