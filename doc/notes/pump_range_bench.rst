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
