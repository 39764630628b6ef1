* ---------------------------------------------------------------------------
* cells.spice  hr_core stand-in with one extracted wire capacitor
* ---------------------------------------------------------------------------

.subckt hr_core lo0 bb0 vss
c1 lo0 vss 10.66f
.ends hr_core
