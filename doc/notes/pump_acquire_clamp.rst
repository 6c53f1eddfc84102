Acquire branch leaking into vctrl
=================================

The first pump_range run at tt gave a tracking step of 0.143 mV up and 0.005 mV
down, against 0.061 mV expected from 2 uA for 250 ps on 8.2 pF. vctrl also
climbed by about 0.8 mV in the 8 ns after acq fell, with no pulse applied.

The acquire mirrors are shut off by pulling their gates to the rails. The gate
swing couples through the drain overlap of the wide current sources, so the
floating drains went to 2.3 V (asource) and -0.42 V (asink). Both acquire
switches then conducted in the off state and moved several fC into vctrl,
always upward.

We added a PMOS clamp from asource to vdda and an NMOS clamp from asink to vss,
both on while acq is low. The drift went away, and the two tracking steps came
out at 0.037 and 0.042 mV at tt.
