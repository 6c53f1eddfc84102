Extracted-view power bench: lock and memory
===========================================

Two faults of the first runs of ``benches/power_extracted.sp`` at tt:

- LOCKED never rose. The deck started from the plain view's warm-start levels, but the
  drawn line is slower than its schematic, and the loop locks some 70 mV higher in
  vctrl there (0.737 against 0.669 V). The 400 ns after the window was too short for
  the walk, so the run printed 999. The deck now starts from the extracted view's own
  levels (``benches/extracted_level.inc``, read over the window of a run that locked)
  and allows 1400 ns. With such levels, LOCKED rose before the first window.
- A run was killed by the kernel. The extracted run holds 4.0 GB, and seven
  whole-circuit runs shared the machine. ``.ci/run`` therefore starts that
  configuration only once the whole circuit has started its last whole-circuit run and
  6 GB are free (``ci_memory.rst``).
