Unused gate pads at minimum length
==================================

The generator draws a gate contact at both ends of each finger. At l = 0.15 um the met1 pad
is 0.29 by 0.23 um, below the met1 minimum area of 0.083 um² (met1.6), and the script
connects only the lower pad. `signoff run signoff/liamash_int1.toml --only drc,lvs` reported
122 m1.6 faults in KLayout and 366 met1.6 faults in Magic at the upper pads of the switches.

The script lengthens the upper pad of every device shorter than 0.26 um by 0.33 um. Longer
devices have wider pads that meet the area without it.
