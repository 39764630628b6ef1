# bias: slice common-mode servo offset from its mirror

## 1 Failure

The first servo was one PMOS-pair amplifier whose tail current settle raised from 0.5 to 40 uA. With settle low the supply bench held the slice common mode 7 to 9 mV under vcm at tt with a simple NMOS mirror, and 2 mV under it with a cascoded mirror. At ff_hot the cascoded mirror gave 20 to 36 mV under vcm (supply bench, before commit e8a3103).

## 2 Cause

The mirror had to carry both currents, so it ran in weak inversion with settle low. At tt its diode sat at 0.09 V, under the 0.11 V that the same device needs to saturate, and a few millivolts of drain difference moved its output by about 1 %. At ff_hot the diode fell to 19 mV and the mirror left saturation altogether. Without the cascode the drains of the mirror and of the pair differed by 0.3 V, and the offset followed the drain conductance.

## 3 Fix

Two transconductors share the integrating node. The slow one runs always at 0.2 uA, and the fast one adds 20 uA while settle is high. Each has a cascoded mirror sized for its own current, so that its input-side drain sits near trim. The supply bench now holds the slice outputs within 3.5 mV of vcm at every corner.
