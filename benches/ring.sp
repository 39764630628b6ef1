ring: phase_gen clock gap and restart
* ---------------------------------------------------------------------------
* ring.sp  eight-phase generator clock-gap testbench
* ---------------------------------------------------------------------------

.include corner_tt.spice
.include ../cells/phase_gen.spice

* ===========================================================================
* Parameters
* ===========================================================================
.param vdd       = 1.2
.param fclk      = 2.4e9
.param tclk      = {1/fclk}
.param tedge     = {0.1/fclk}
.param vclk      = 0.6
.param tramp     = 200p
.param tstart    = 1n
.param nrun      = 72
.param tgap      = 1u
.param nrestart  = 32
.param trelease  = {tstart + 6.3*tclk}
.param trestart  = {tstart + nrun*tclk + tgap}
.param tstop     = {trestart + nrestart*tclk + 0.2n}

.csparam supply   = {vdd}
.csparam period   = {tclk}
.csparam t_start  = {tstart}
.csparam t_resume = {trestart}
.csparam n_resume = {nrestart}
.csparam tedge_s  = {tedge}

* ===========================================================================
* Supply and inputs
* ===========================================================================
* Supply ramps from zero, because the operating point of the dynamic
* flip-flops does not converge at ss_cold. Reset sets the ring state.
vsupply vdd 0 pwl(0 0 {tramp} {vdd})

* Two finite pulse trains in series, so the clock is held low through the
* gap without any switch in the clock path.
vclka  ca  0   pulse(0 {2*vclk} {tstart}   {tedge} {tedge} {0.5*tclk-tedge} {tclk} {nrun})
vclkb  cb  ca  pulse(0 {2*vclk} {trestart} {tedge} {tedge} {0.5*tclk-tedge} {tclk} {nrestart})
vclko  cc  cb  {-vclk}
rclk   cc  clk_in 50

vrst   ra  0   pwl(0 0 {tramp} {vdd} {trelease} {vdd} {trelease+50p} 0)
rrst   ra  lo_rst 50

* ===========================================================================
* Device under test
* ===========================================================================
xpg clk_in lo_rst lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 vdd 0 phase_gen

* ===========================================================================
* Switch load, three gates and a 60 fF line per phase
* ===========================================================================
* Of the 60 fF, the extracted core holds about 17 fF a line. The rest is
* the route from phase_gen, which is not drawn yet.
vbb    bbs 0 0.4
rbb    bbs bb 10
xcbb   bb  0 cap_cmim w=81.6u l=81.6u

xsa0 bb lo0 bb 0 sg13_lv_nmos w=72u l=0.13u ng=16
xsb0 bb lo0 bb 0 sg13_lv_nmos w=72u l=0.13u ng=16
xsc0 bb lo0 bb 0 sg13_lv_nmos w=72u l=0.13u ng=16
xw0  lo0 0 cparasitic c=60f
xsa1 bb lo1 bb 0 sg13_lv_nmos w=72u l=0.13u ng=16
xsb1 bb lo1 bb 0 sg13_lv_nmos w=72u l=0.13u ng=16
xsc1 bb lo1 bb 0 sg13_lv_nmos w=72u l=0.13u ng=16
xw1  lo1 0 cparasitic c=60f
xsa2 bb lo2 bb 0 sg13_lv_nmos w=72u l=0.13u ng=16
xsb2 bb lo2 bb 0 sg13_lv_nmos w=72u l=0.13u ng=16
xsc2 bb lo2 bb 0 sg13_lv_nmos w=72u l=0.13u ng=16
xw2  lo2 0 cparasitic c=60f
xsa3 bb lo3 bb 0 sg13_lv_nmos w=72u l=0.13u ng=16
xsb3 bb lo3 bb 0 sg13_lv_nmos w=72u l=0.13u ng=16
xsc3 bb lo3 bb 0 sg13_lv_nmos w=72u l=0.13u ng=16
xw3  lo3 0 cparasitic c=60f
xsa4 bb lo4 bb 0 sg13_lv_nmos w=72u l=0.13u ng=16
xsb4 bb lo4 bb 0 sg13_lv_nmos w=72u l=0.13u ng=16
xsc4 bb lo4 bb 0 sg13_lv_nmos w=72u l=0.13u ng=16
xw4  lo4 0 cparasitic c=60f
xsa5 bb lo5 bb 0 sg13_lv_nmos w=72u l=0.13u ng=16
xsb5 bb lo5 bb 0 sg13_lv_nmos w=72u l=0.13u ng=16
xsc5 bb lo5 bb 0 sg13_lv_nmos w=72u l=0.13u ng=16
xw5  lo5 0 cparasitic c=60f
xsa6 bb lo6 bb 0 sg13_lv_nmos w=72u l=0.13u ng=16
xsb6 bb lo6 bb 0 sg13_lv_nmos w=72u l=0.13u ng=16
xsc6 bb lo6 bb 0 sg13_lv_nmos w=72u l=0.13u ng=16
xw6  lo6 0 cparasitic c=60f
xsa7 bb lo7 bb 0 sg13_lv_nmos w=72u l=0.13u ng=16
xsb7 bb lo7 bb 0 sg13_lv_nmos w=72u l=0.13u ng=16
xsc7 bb lo7 bb 0 sg13_lv_nmos w=72u l=0.13u ng=16
xw7  lo7 0 cparasitic c=60f

* ===========================================================================
* Analysis
* ===========================================================================
* The maximum step is large for the clock gap. While the clock runs, the
* pulse breakpoints and the truncation error control hold the step near 1 ps.
.options method=gear reltol=1e-4
.tran 1p {tstop} 0 2n

.control
save v(lo0) v(lo1) v(lo2) v(lo3) v(lo4) v(lo5) v(lo6) v(lo7) v(xpg.clk) i(vsupply)
run

let tc    = period
let vhalf = 0.5*supply
let vlow  = 0.2*supply
let vhigh = 0.8*supply

* steady-state window, mid-pulse of lo0 after 32 clocks
let tfirst = t_start + 32*tc
meas tran tphase when v(lo0)=$&vhalf rise=1 td=$&tfirst
let tback = tphase - tc
meas tran tclock when v(xpg.clk)=$&vhalf rise=1 td=$&tback
let lag  = tphase - tclock
let tsrc = t_start + 0.5*tc + 0.5*tedge_s
let buf  = tclock - tsrc - tc*floor((tclock - tsrc)/tc)
let tw   = tphase + 0.5*tc
let tw2  = tw + 16*tc

* edges of every phase. The rise used for the spacing is the mean over four
* LO periods, less whole periods, because one edge read alone carries about
* 0.1 ps of time-step noise.
let trise = vector(8)
let tfall = vector(8)
let erise = vector(8)
let efall = vector(8)
let tmean = vector(8)
foreach k 0 1 2 3 4 5 6 7
  meas tran tr$k when v(lo$k)=$&vhalf rise=1 td=$&tw
  meas tran tf$k when v(lo$k)=$&vhalf fall=1 td=$&tw
  meas tran er$k trig v(lo$k) val=$&vlow  rise=1 td=$&tw targ v(lo$k) val=$&vhigh rise=1 td=$&tw
  meas tran ef$k trig v(lo$k) val=$&vhigh fall=1 td=$&tw targ v(lo$k) val=$&vlow  fall=1 td=$&tw
  meas tran rb$k when v(lo$k)=$&vhalf rise=2 td=$&tw
  meas tran rc$k when v(lo$k)=$&vhalf rise=3 td=$&tw
  meas tran rd$k when v(lo$k)=$&vhalf rise=4 td=$&tw
  let trise[$k] = tr$k
  let tfall[$k] = tf$k
  let erise[$k] = er$k
  let efall[$k] = ef$k
  let tmean[$k] = (tr$k + rb$k + rc$k + rd$k - 48*tc)/4
end

* gap, spacing and edges over the eight pairs
let gapmin  = 1
let skewmax = 0
let edgemax = 0
let k = 0
while k < 8
  let kn = k + 1 - 8*floor((k + 1)/8)
  let gap = trise[kn] - tfall[k]
  let gap = gap - 8*tc*floor(gap/(8*tc) + 0.5)
  let spacing = tmean[kn] - tmean[k]
  let spacing = spacing - 8*tc*floor(spacing/(8*tc))
  let dev = abs(spacing - tc)
  if gap < gapmin
    let gapmin = gap
  end
  if dev > skewmax
    let skewmax = dev
  end
  if erise[k] > edgemax
    let edgemax = erise[k]
  end
  if efall[k] > edgemax
    let edgemax = efall[k]
  end
  let k = k + 1
end

* duty of lo0
meas tran tduty when v(lo0)=$&vhalf fall=1 td=$&tr0
let duty = 100*(tduty - tr0)/(8*tc)

* supply current over two LO periods
meas tran isupply avg i(vsupply) from=$&tw to=$&tw2
let current = -isupply
let power   = current*supply

* state after each clock edge from the restart, sampled mid-pulse
let nsample = n_resume
let lastbad = -1
let tokprev = -1
let n = 0
while n < nsample
  let ts = t_resume + n*tc + 0.5*tedge_s + buf + lag
  let nhigh = 0
  let nmid  = 0
  let token = -1
  foreach k 0 1 2 3 4 5 6 7
    meas tran smp find v(lo$k) at=$&ts
    if smp > vhigh
      let nhigh = nhigh + 1
      let token = $k
    end
    if smp > vlow
      if smp < vhigh
        let nmid = nmid + 1
      end
    end
  end
  let onehot = 0
  if nhigh = 1
    if nmid = 0
      let onehot = 1
    end
  end
  if onehot = 0
    let lastbad = n
  end
  if onehot = 1
    if tokprev > -1
      if token <> tokprev + 1 - 8*floor((tokprev + 1)/8)
        let lastbad = n - 1
      end
    end
  end
  if onehot = 1
    let tokprev = token
  else
    let tokprev = -1
  end
  let n = n + 1
end
let cycles = lastbad + 1

* figures, never printed from a ring that did not settle
if lastbad < nsample - 8
  echo "onehot_cycles = $&cycles"
else
  echo "ERROR: ring not one-hot in the last 8 clocks after the restart"
end
let duty_pct = duty
let gap_ps   = 1e12*gapmin
let edge_ps  = 1e12*edgemax
let skew_ps  = 1e12*skewmax
let curr_ma  = 1e3*current
let pow_mw   = 1e3*power
echo "lo_duty_pct = $&duty_pct"
echo "gap_ps = $&gap_ps"
echo "edge_ps = $&edge_ps"
echo "skew_ps = $&skew_ps"
echo "pg_current_ma = $&curr_ma"
echo "pg_power_mw = $&pow_mw"
rusage cputime
.endc
.end
