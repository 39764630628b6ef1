* ---------------------------------------------------------------------------
* phase_gen.spice  eight-phase 12.5% duty LO generator
* ---------------------------------------------------------------------------

* ===========================================================================
* TSPC flip-flop, positive edge
* ===========================================================================
* qn is the dynamic third stage, NOT d, and drives the phase driver
* directly. q feeds the restore logic. qd is a late copy of q for the next
* flip-flop, delayed so that the next x falls only after its y and qn
* have settled. d0 comes late through the restore logic, and an early d
* in the other flip-flops would couple into y and move their edges.
.subckt pg_dff d clk rst qn q qd vdd vss

* input latch, x = NOR(d, rst) while clk is low
xp1  n1 rst vdd vdd sg13_lv_pmos w=4u   l=0.13u ng=1  $ three in series, x rises in a short clk low
xp2  n2 d   n1  vdd sg13_lv_pmos w=4u   l=0.13u ng=1
xp3  x  clk n2  vdd sg13_lv_pmos w=4u   l=0.13u ng=1
xn1  x  d   vss vss sg13_lv_nmos w=2u   l=0.13u ng=1  $ x low well before clk falls
xn2  x  rst vss vss sg13_lv_nmos w=2u   l=0.13u ng=1

* precharged stage
xp4  y  clk vdd vdd sg13_lv_pmos w=4u   l=0.13u ng=1  $ precharge within half a 3 GHz period
xn3  y  x   n3  vss sg13_lv_nmos w=8u   l=0.13u ng=2  $ y low before the next d reaches x
xn4  n3 clk vss vss sg13_lv_nmos w=8u   l=0.13u ng=2

* output stage
* Clocked NMOS is placed at qn so that n4 is already low at the rising clk
* and the qn fall does not wait for charge sharing.
xp5  qn y   vdd vdd sg13_lv_pmos w=16u  l=0.13u ng=4  $ qn rise into the driver input
xn5  qn clk n4  vss sg13_lv_nmos w=8u   l=0.13u ng=2  $ qn fall, one stage after clk
xn6  n4 y   vss vss sg13_lv_nmos w=8u   l=0.13u ng=2

* static copy for the restore logic
xp6  q  qn  vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1  $ small, keeps qn load low
xn7  q  qn  vss vss sg13_lv_nmos w=1u   l=0.13u ng=1

* late copy for the next flip-flop
xp7  qa qn  vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1
xn8  qa qn  vss vss sg13_lv_nmos w=1u   l=0.13u ng=1
xp8  qb qa  vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1
xn9  qb qa  vss vss sg13_lv_nmos w=1u   l=0.13u ng=1
xp9  qd qb  vdd vdd sg13_lv_pmos w=4u   l=0.13u ng=1  $ same drive as the d0 inverter
xn10 qd qb  vss vss sg13_lv_nmos w=2u   l=0.13u ng=1

.ends pg_dff

* ===========================================================================
* Non-overlap phase driver
* ===========================================================================
* Two inverters. The first stage is skewed with a strong PMOS and a weak
* NMOS, so the lo fall leads the lo rise of the next phase. Together with
* the extra stage of the TSPC qn rise this sets the non-overlap gap.
.subckt pg_drv in out vdd vss
xp1  mid in  vdd vdd sg13_lv_pmos w=20u  l=0.13u ng=4
xn1  mid in  vss vss sg13_lv_nmos w=12u  l=0.13u ng=4
xp2  out mid vdd vdd sg13_lv_pmos w=64u  l=0.13u ng=16 $ 300 fF line, rise below 40 ps at ss
xn2  out mid vss vss sg13_lv_nmos w=32u  l=0.13u ng=8  $ area for edge matching
.ends pg_drv

* ===========================================================================
* Small gates for the ring restore logic
* ===========================================================================
* Every input is one 2u PMOS and one 4u NMOS, so q0..q7 see equal gates.
* The path from q0 to d0 must settle while clk is still high, otherwise
* ff0 starts its next clk low with x high and its qn fall lags the others.
.subckt pg_nand4 a b c d out vdd vss
xp1  out a   vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1
xp2  out b   vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1
xp3  out c   vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1
xp4  out d   vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1
xn1  out a   n1  vss sg13_lv_nmos w=4u   l=0.13u ng=1  $ four in series
xn2  n1  b   n2  vss sg13_lv_nmos w=4u   l=0.13u ng=1
xn3  n2  c   n3  vss sg13_lv_nmos w=4u   l=0.13u ng=1
xn4  n3  d   vss vss sg13_lv_nmos w=4u   l=0.13u ng=1
.ends pg_nand4

.subckt pg_nand3 a b c out vdd vss
xp1  out a   vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1
xp2  out b   vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1
xp3  out c   vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1
xn1  out a   n1  vss sg13_lv_nmos w=4u   l=0.13u ng=1
xn2  n1  b   n2  vss sg13_lv_nmos w=4u   l=0.13u ng=1
xn3  n2  c   vss vss sg13_lv_nmos w=4u   l=0.13u ng=1
.ends pg_nand3

.subckt pg_nand2 a b out vdd vss
xp1  out a   vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1
xp2  out b   vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1
xn1  out a   n1  vss sg13_lv_nmos w=4u   l=0.13u ng=1
xn2  n1  b   vss vss sg13_lv_nmos w=4u   l=0.13u ng=1
.ends pg_nand2

.subckt pg_nor2 a b out vdd vss
xp1  n1  a   vdd vdd sg13_lv_pmos w=6u   l=0.13u ng=2  $ two in series
xp2  out b   n1  vdd sg13_lv_pmos w=6u   l=0.13u ng=2
xn1  out a   vss vss sg13_lv_nmos w=2u   l=0.13u ng=1
xn2  out b   vss vss sg13_lv_nmos w=2u   l=0.13u ng=1
.ends pg_nor2

.subckt pg_inv in out vdd vss
xp1  out in  vdd vdd sg13_lv_pmos w=4u   l=0.13u ng=1
xn1  out in  vss vss sg13_lv_nmos w=2u   l=0.13u ng=1
.ends pg_inv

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
xpi1  s1 g1 vdd vdd sg13_lv_pmos w=24u  l=0.2u  ng=4   $ L 0.2 for gain at the trip point
xni1  s1 g1 vss vss sg13_lv_nmos w=12u  l=0.2u  ng=2   $ drives 100 fF of s2
xpi2  s2 s1 vdd vdd sg13_lv_pmos w=32u  l=0.2u  ng=8   $ same ratio and L as s1, trips track
xni2  s2 s1 vss vss sg13_lv_nmos w=16u  l=0.2u  ng=4

* shared clock net
xpi3  clk s2 vdd vdd sg13_lv_pmos w=64u  l=0.13u ng=16 $ about 400 fF of clock gates and wire
xni3  clk s2 vss vss sg13_lv_nmos w=32u  l=0.13u ng=8
xwclk clk vss cparasitic c=50f                         $ clock spine past eleven flip-flops

* reset synchroniser
* The second stage takes the inverted output of the first, so its own qn
* sits low outside reset. A TSPC qn that stays high dips at every rising
* clk, and that dip would reach the reset of the ring.
xsync1 lo_rst  clk vss sync1n sync1 sync1d vdd vss pg_dff
xsync2 sync1n  clk vss sync2n sync2 sync2d vdd vss pg_dff
xrbuf  sync2   rst vdd vss pg_inv                      $ nine reset inputs

* ring, token on qn high
xff0  d0  clk rst qn0 q0 d1 vdd vss pg_dff
xff1  d1  clk rst qn1 q1 d2 vdd vss pg_dff
xff2  d2  clk rst qn2 q2 d3 vdd vss pg_dff
xff3  d3  clk rst qn3 q3 d4 vdd vss pg_dff
xff4  d4  clk rst qn4 q4 d5 vdd vss pg_dff
xff5  d5  clk rst qn5 q5 d6 vdd vss pg_dff
xff6  d6  clk rst qn6 q6 d7 vdd vss pg_dff
xff7  d7  clk rst qn7 q7 d8 vdd vss pg_dff

* dummy load on q7 and d8
* The dummy flip-flop is held in reset, so it never takes the token and
* adds the same clk load on every edge. A live dummy would switch on the
* edges after phase 7 and shift those two edges.
xffd  d8  clk vdd qnd qd qdd vdd vss pg_dff
xnd   q7  vdd ndum vdd vss pg_nand2

* restore, d0 = NAND(q0..q6) = OR(qn0..qn6)
* A token enters ff0 only while qn0..qn6 are all low, so any state is
* one-hot again within eight clocks.
xna   q0 q1 q2 q3 na vdd vss pg_nand4
xnb   q4 q5 q6 nb vdd vss pg_nand3
xnc   na nb nc vdd vss pg_nor2
xnd0  nc d0 vdd vss pg_inv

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
