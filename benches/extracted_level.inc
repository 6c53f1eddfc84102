* LOCK LEVELS OF VCTRL AND VBP ON THE EXTRACTED VIEW
* The drawn line is slower than its schematic, so the loop locks some 70 mV higher in
* vctrl than on the plain view (power bench at tt, levels over its window).
blevel level 0 v = 0.7379
blevelbp level_bp 0 v = 0.55344
