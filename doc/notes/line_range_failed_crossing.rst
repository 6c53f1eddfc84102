Failed crossing read as a met ceiling
=====================================

The line_range bench printed -1 for a line whose tap 16 edge did not arrive within the
run. Its comment said that a negative figure fails every lone ceiling, but
``signoff sim signoff/tuned_taps.toml line_range --corner ss_hot`` on the first
equal-stage line of the rework reported ``line_starved_ceiling`` as met at -1 periods
against its 4-period ceiling. A starved line too slow for the run would have passed
the ceiling row at ss_cold.

The bench now prints no number for a failed crossing, which signoff reports as not
measured, so the floor and the ceiling rows both fail. The starved run is 40 ns long
instead of 24 ns, so that a line of up to about 9 periods is still timed.
