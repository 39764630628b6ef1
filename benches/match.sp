match  input match of the RF pin
* ---------------------------------------------------------------------------
* match.sp  RF input reflection testbench
* ---------------------------------------------------------------------------

.include corner_tt.spice
.include chain.spice

.param vdd = 1.2

* Static chain as in the noise run: clock held, lo_rst asserted, phase 0 on.
vrf     rf_source 0 dc 0 ac 1
vclock  clock_source 0 dc -0.6
vsettle settle 0 0
vlo_rst lo_rst 0 {vdd}

* A 1 Tohm shunt on every node lets the one-phase operating point converge at
* ss_cold, where gmin and source stepping otherwise fail.
.options rshunt=1e12

.control
ac lin 286 50e6 1.5e9
let zin = v(rf_in) / (-i(vrf))
let s11 = db((zin - 50) / (zin + 50))
meas ac s11_band_db max s11 from=100e6 to=312e6
meas ac s11_wide_db max s11 from=50e6 to=1.5e9
let zin_real = real(zin)
meas ac zin_real_ohm find zin_real at=200e6
.endc
