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
xp1  n1 d   vdd vdd sg13_lv_pmos w=6u    l=0.13u ng=2  $ x rises within a short clk low
xp2  x  clk n1  vdd sg13_lv_pmos w=6u    l=0.13u ng=2  $ same as xp1, series pair
xn1  x  d   vss vss sg13_lv_nmos w=2u    l=0.13u ng=1  $ x falls within clk high
* A stopped clock leaves clk high, and x floats low wherever d is low. At
* ff_hot the leakage of xp1 and xp2 then lifts x by 0.2 V within 0.5 us,
* y leaks away and the token spreads along the ring. xn7 holds x low.
xn7  x  vdd vss vss sg13_lv_nmos w=0.15u l=10u   ng=1  $ about 200 kohm near vss, 1 to 2 uA against the x rise

* precharged stage
xp3  y  clk vdd vdd sg13_lv_pmos w=4u    l=0.13u ng=1  $ precharge within half a 3 GHz period
xn2  y  x   n2  vss sg13_lv_nmos w=8u    l=0.13u ng=2  $ fast y fall, y low before d moves
xn3  n2 clk vss vss sg13_lv_nmos w=8u    l=0.13u ng=2  $ same as xn2, series pair

* output stage
* Clocked NMOS is placed at qn so that n3 is already low at the rising clk
* and the qn fall does not wait for charge sharing.
xp4  qn y   vdd vdd sg13_lv_pmos w=16u   l=0.13u ng=4  $ qn rise into the driver input, no wider (y load)
xn4  qn clk n3  vss sg13_lv_nmos w=10u   l=0.13u ng=2  $ qn fall, one stage after clk, gap at ff_hot 3 GHz
xn5  n3 y   vss vss sg13_lv_nmos w=8u    l=0.13u ng=2  $ series with xn4, no wider (y load)

* static reset of qn
* lo_rst holds clk low, so y is precharged and both output devices are off.
* These two then set qn alone, and every node is defined in DC. Each
* flip-flop carries both, one tied off, so every qn sees the same load.
xp6  qn set_b vdd vdd sg13_lv_pmos w=0.5u  l=0.13u ng=1  $ holds only, never fights
xn6  qn clear vss vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ as xp6

.ends pg_dff

* ===========================================================================
* Non-overlap phase driver
* ===========================================================================
* Two inverters. The gap comes from the TSPC, where qn falls one stage
* after clk and qn rises two stages after it. The first stage ratio trims
* that gap at the line. The gap grows about 4.5 times from ff_hot to
* ss_cold at 2.4 GHz, which is nearly the ratio of its two limits.
* Only the last stage follows the switch load. A larger first stage loads
* qn, and a flip-flop that drives it faster loads y, which then misses its
* precharge at ss_cold and 3 GHz.
.subckt pg_drv in out vdd vss
xp1  mid in  vdd vdd sg13_lv_pmos w=20u   l=0.13u ng=4  $ mid rise sets the lo fall, gap trim
xn1  mid in  vss vss sg13_lv_nmos w=12u   l=0.13u ng=4  $ fanout 5 into the last stage, qn load kept
xp2  out mid vdd vdd sg13_lv_pmos w=112u  l=0.13u ng=28 $ three 72u switches and 60 fF, rise below 40 ps at ss
xn2  out mid vss vss sg13_lv_nmos w=56u   l=0.13u ng=14 $ area for edge matching
.ends pg_drv

* ===========================================================================
* d gate, out = NOT((a OR b) AND c)
* ===========================================================================
* Every flip-flop of the ring takes its d from one of these, with the phase
* before it on a. b and c carry the restore terms into ff0 and the reset
* into ff1 to ff7. Both are static while the ring runs one-hot, so all
* eight gates switch alike.
.subckt pg_oai21 a b c out vdd vss
xp1  out a   n1  vdd sg13_lv_pmos w=6u    l=0.13u ng=2  $ d rise early in clk high, light load on qn
xp2  n1  b   vdd vdd sg13_lv_pmos w=6u    l=0.13u ng=2  $ same as xp1, series pair
xp3  out c   vdd vdd sg13_lv_pmos w=2u    l=0.13u ng=1  $ holds d high in reset only
xn1  out a   n2  vss sg13_lv_nmos w=8u    l=0.13u ng=2  $ d falls early in clk low
xn2  out b   n2  vss sg13_lv_nmos w=2u    l=0.13u ng=1  $ token insert, one clock allowed
xn3  n2  c   vss vss sg13_lv_nmos w=8u    l=0.13u ng=2  $ same as xn1, series pair
.ends pg_oai21

* ===========================================================================
* Small gates
* ===========================================================================
.subckt pg_inv in out vdd vss
xp1  out in  vdd vdd sg13_lv_pmos w=4u    l=0.13u ng=1  $ reset and restore fanout
xn1  out in  vss vss sg13_lv_nmos w=2u    l=0.13u ng=1  $ balanced with xp1
.ends pg_inv

.subckt pg_inv4 in out vdd vss
xp1  out in  vdd vdd sg13_lv_pmos w=16u   l=0.13u ng=4  $ seven c inputs, rstb up in two stages after clk
xn1  out in  vss vss sg13_lv_nmos w=8u    l=0.13u ng=2  $ balanced with xp1
.ends pg_inv4

.subckt pg_tap in out vdd vss
xp1  out in  vdd vdd sg13_lv_pmos w=2u    l=0.13u ng=1  $ light load on qn, drives 4u at most
xn1  out in  vss vss sg13_lv_nmos w=1u    l=0.13u ng=1  $ balanced with xp1
.ends pg_tap

.subckt pg_nand2 a b out vdd vss
xp1  out a   vdd vdd sg13_lv_pmos w=4u    l=0.13u ng=1  $ insert up at once in reset
xp2  out b   vdd vdd sg13_lv_pmos w=4u    l=0.13u ng=1  $ same as xp1
xn1  out a   n1  vss sg13_lv_nmos w=4u    l=0.13u ng=1  $ insert down within the clock after reset
xn2  n1  b   vss vss sg13_lv_nmos w=4u    l=0.13u ng=1  $ same as xn1, series pair
.ends pg_nand2

* ===========================================================================
* Ring restore terms
* ===========================================================================
* insert is high in reset and once the ring has held no token for about
* 1 ns. keep is low while phase 7 and another phase both hold a token, so
* ff0 drops the token of phase 7. Neither moves while the ring runs
* one-hot.
.subckt pg_restore r0 r1 r2 r3 r4 r5 r6 r7 rstb insert keep vdd vss

* busy, high while any phase holds a token
* Between two phases busy is left to its weak pull-down for the gap of one
* stage, so it dips by tens of mV only.
xpb0 busy  r0 vdd vdd sg13_lv_pmos w=1u    l=0.13u ng=1  $ pulls busy up within a stage
xpb1 busy  r1 vdd vdd sg13_lv_pmos w=1u    l=0.13u ng=1  $ same as xpb0
xpb2 busy  r2 vdd vdd sg13_lv_pmos w=1u    l=0.13u ng=1  $ same as xpb0
xpb3 busy  r3 vdd vdd sg13_lv_pmos w=1u    l=0.13u ng=1  $ same as xpb0
xpb4 busy  r4 vdd vdd sg13_lv_pmos w=1u    l=0.13u ng=1  $ same as xpb0
xpb5 busy  r5 vdd vdd sg13_lv_pmos w=1u    l=0.13u ng=1  $ same as xpb0
xpb6 busy  r6 vdd vdd sg13_lv_pmos w=1u    l=0.13u ng=1  $ same as xpb0
xpb7 busy  r7 vdd vdd sg13_lv_pmos w=1u    l=0.13u ng=1  $ same as xpb0
xnbl busy  vdd vss vss sg13_lv_nmos w=0.5u  l=4u    ng=1  $ busy low in about 1 ns, a few uA
xins busy  rstb insert vdd vss pg_nand2

* second taps
* The alone gate loads phase 7 unlike the others. A second inverter keeps
* that load two stages away from qn. On the first taps it moved lo7 by
* 0.08 ps at ss_cold.
xt0  r0 t0 vdd vss pg_tap
xt1  r1 t1 vdd vss pg_tap
xt2  r2 t2 vdd vss pg_tap
xt3  r3 t3 vdd vss pg_tap
xt4  r4 t4 vdd vss pg_tap
xt5  r5 t5 vdd vss pg_tap
xt6  r6 t6 vdd vss pg_tap
xt7  r7 t7 vdd vss pg_tap

* alone, low while phase 7 and another phase both hold a token
* Phases fall one stage before the next one rises, so the pull-down never
* conducts while the ring runs one-hot.
xna7 alone t7 m   vss sg13_lv_nmos w=2u    l=0.13u ng=1  $ series with the seven below
xna0 m     t0 vss vss sg13_lv_nmos w=1u    l=0.13u ng=1  $ any one completes the path
xna1 m     t1 vss vss sg13_lv_nmos w=1u    l=0.13u ng=1  $ same as xna0
xna2 m     t2 vss vss sg13_lv_nmos w=1u    l=0.13u ng=1  $ same as xna0
xna3 m     t3 vss vss sg13_lv_nmos w=1u    l=0.13u ng=1  $ same as xna0
xna4 m     t4 vss vss sg13_lv_nmos w=1u    l=0.13u ng=1  $ same as xna0
xna5 m     t5 vss vss sg13_lv_nmos w=1u    l=0.13u ng=1  $ same as xna0
xna6 m     t6 vss vss sg13_lv_nmos w=1u    l=0.13u ng=1  $ same as xna0
xpa7 alone t7 vdd vdd sg13_lv_pmos w=1u    l=0.13u ng=1  $ holds alone up while phase 7 is idle
xpa0 alone t0 p1  vdd sg13_lv_pmos w=2u    l=0.13u ng=1  $ stack of seven, holds only
xpa1 p1    t1 p2  vdd sg13_lv_pmos w=2u    l=0.13u ng=1  $ same as xpa0
xpa2 p2    t2 p3  vdd sg13_lv_pmos w=2u    l=0.13u ng=1  $ same as xpa0
xpa3 p3    t3 p4  vdd sg13_lv_pmos w=2u    l=0.13u ng=1  $ same as xpa0
xpa4 p4    t4 p5  vdd sg13_lv_pmos w=2u    l=0.13u ng=1  $ same as xpa0
xpa5 p5    t5 p6  vdd sg13_lv_pmos w=2u    l=0.13u ng=1  $ same as xpa0
xpa6 p6    t6 vdd vdd sg13_lv_pmos w=2u    l=0.13u ng=1  $ same as xpa0
xcrowd alone crowded vdd vss pg_inv
xkeep  crowded keep vdd vss pg_inv

.ends pg_restore

* ===========================================================================
* phase_gen
* ===========================================================================
.subckt phase_gen clk_in lo_rst lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 vdd vss

* clock input, AC-coupled and self-biased
* The bias divider holds g1 a few mV below the trip point of the first
* inverter, so s1 idles about 0.1 V above the trip point of the second
* inverter and a stopped clock leaves clk high. Every qn is then driven.
xcin  clk_in g1 cap_cmim w=18u l=18u                    $ 0.49 pF, 133 ohm at 2.4 GHz
xrfb  g1 s1 vss rppd w=0.5u l=4.6u                      $ 2.5 kohm, clock delay settled 20 clocks after reset
xrdn  g1 vss vss rppd w=0.5u l=22.6u                    $ 12 kohm, the divider ratio of the first cut
* lo_rst pulls g1 to vdd, so s1 is low and the clock net is held low. Only
* the bias resistors oppose it, and the clock path itself is unchanged.
xpg1  g1 hold_b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2  $ about 0.6 mA against 2.5 kohm in reset
xpi1  s1 g1 vdd vdd sg13_lv_pmos w=24u  l=0.2u  ng=4    $ L 0.2 for gain at the trip point
xni1  s1 g1 vss vss sg13_lv_nmos w=12u  l=0.2u  ng=2    $ drives 100 fF of s2
xpi2  s2 s1 vdd vdd sg13_lv_pmos w=32u  l=0.2u  ng=8    $ same ratio and L as s1, trips track
xni2  s2 s1 vss vss sg13_lv_nmos w=16u  l=0.2u  ng=4    $ fanout 3 into the clock driver

* shared clock net
xpi3  clk s2 vdd vdd sg13_lv_pmos w=64u  l=0.13u ng=16  $ about 400 fF of clock gates and wire
xni3  clk s2 vss vss sg13_lv_nmos w=32u  l=0.13u ng=8   $ balanced with xpi3
xwclk clk vss cparasitic c=50f                          $ clock spine past ten flip-flops

* static reset
* lo_rst acts at once on the clock and on every qn, so the LO lines hold
* phase 0 while it is high, in DC too. The synchroniser still times the
* release of the ring.
xhold1 lo_rst hold_b vdd vss pg_inv
xhold2 hold_b hold   vdd vss pg_inv                     $ eight clear gates

* reset synchroniser
* The second stage takes the inverted output of the first, so its own qn
* sits low outside reset. A TSPC qn that stays high dips at every rising
* clk, and that dip would reach the reset of the ring.
xsync1 lo_rst  clk sync1n vdd    hold vdd vss pg_dff
xsync2 sync1n  clk sync2n hold_b vss  vdd vss pg_dff
xrbuf  sync2n  rstb vdd vss pg_inv4

* ring, token on qn high
* While rstb is low, ff1 to ff7 clear and ff0 keeps the token, so the
* ring leaves reset in phase 0.
xff0  d0  clk qn0 hold_b vss  vdd vss pg_dff
xff1  d1  clk qn1 vdd    hold vdd vss pg_dff
xff2  d2  clk qn2 vdd    hold vdd vss pg_dff
xff3  d3  clk qn3 vdd    hold vdd vss pg_dff
xff4  d4  clk qn4 vdd    hold vdd vss pg_dff
xff5  d5  clk qn5 vdd    hold vdd vss pg_dff
xff6  d6  clk qn6 vdd    hold vdd vss pg_dff
xff7  d7  clk qn7 vdd    hold vdd vss pg_dff

xdd0  qn7 insert keep d0 vdd vss pg_oai21
xdd1  qn0 vss    rstb d1 vdd vss pg_oai21
xdd2  qn1 vss    rstb d2 vdd vss pg_oai21
xdd3  qn2 vss    rstb d3 vdd vss pg_oai21
xdd4  qn3 vss    rstb d4 vdd vss pg_oai21
xdd5  qn4 vss    rstb d5 vdd vss pg_oai21
xdd6  qn5 vss    rstb d6 vdd vss pg_oai21
xdd7  qn6 vss    rstb d7 vdd vss pg_oai21

* restore
* Every qn drives one equal tap inverter, and every tap drives the same
* gates, so the restore logic loads all phases alike.
xinv0 qn0 r0 vdd vss pg_tap
xinv1 qn1 r1 vdd vss pg_tap
xinv2 qn2 r2 vdd vss pg_tap
xinv3 qn3 r3 vdd vss pg_tap
xinv4 qn4 r4 vdd vss pg_tap
xinv5 qn5 r5 vdd vss pg_tap
xinv6 qn6 r6 vdd vss pg_tap
xinv7 qn7 r7 vdd vss pg_tap
xrest r0 r1 r2 r3 r4 r5 r6 r7 rstb insert keep vdd vss pg_restore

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
