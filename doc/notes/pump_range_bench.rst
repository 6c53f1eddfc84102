Acquire step and range across corners
=====================================

With the first reference (20 uA from 46 um of poly into a 2 um wide diode), the
acquire step was 40 mV at tt but 24 mV at ss_cold and 59 mV at ff_cold. At
ss_cold the 180 ns that the bench gave for the floor ramp was not enough, and
the bench reported a floor of 0.55 V that was only where the ramp had got to.

The step follows (vdda - VGS) / R, so the supply, the resistor corner and the
diode voltage all add up at ss_cold. We widened the reference diode to 8 um to
lower its VGS, and shortened the poly to 50 um. The step is now 50 mV at tt and
at least 37 mV at the slow corners. Because the ss corners also start from a
lower vdda, the travel to the lock level shrinks with the step.

The bench now sets vctrl through a bench switch before each test (the lock
level for the steps, 0.5 V inside each end for the range), so every corner
measures the same thing. The switch is open at 1e15 ohm while the pump is
measured.

Acquire current restored
------------------------

The acquire current was later halved (24 mV a period at tt, 16 mV at ss) so
that vbp could follow the acquire slew. Because the DLL now enters the window
with the acquire current for only two sixteenths of a period, we set the
output mirrors back to 1:4. The step is 49 mV at tt, 35 mV at ss_hot, 31 mV at
ss_cold and 71 mV at ff_cold, and up held for 100 ns reaches 1.58 V at both
ss corners.

Bench without stand-ins
-----------------------

The bench no longer has an ideal tracking source or a preset switch. It holds
five copies of the pump, each with its own replica bias on its own vctrl, and
each copy starts from an initial condition: 0 V for the reset, the corner's
lock level for the acquire and tracking steps, and 0.5 V inside the end that
the floor or ceiling test drives toward. The lock level is read from the same
expression as the warm-start benches before the transient starts.

Every up or down pulse is cut by an and3b gate from a start tap and an end tap,
as the DLL control cuts it. Acquire pulses last one whole period and tracking
pulses two sixteenths (500 ps). The bench prints the on-times seen at the
switch gates, 505 to 540 ps over the corners.

The tracking steps are below 1 fC, so the deck runs at reltol 1e-5. At 1e-4
the down step and the share were 0.01 mV away from the 1e-5 figures, while
at 1e-5 runs with 20 ps and 100 ps time steps agree to 0.001 mV.
