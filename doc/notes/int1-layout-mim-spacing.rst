MIM plate lines too close to the bottom plates
==============================================

The first array placed the first met2 line 0.7 um to the left of its unit and left 0.35 um
between the last line of a column and the bottom plate of the column before it.
`signoff run signoff/liamash_int1.toml --only drc,lvs` then reported capm.2b_a (1.2 um from
a bottom plate to other met3) and m3.3cd (0.4 um next to met3 wider than 3 um) in KLayout, and
capm.11 (1.34 um from capm to unrelated met3) and met3.3d in Magic. All of them sat at the
met3 landing pads of the lines.

The lines now start 1.7 um from their own bottom plate, and their pads keep more than 2 um
from the plates of the column on their left. The tracks between the two inner rows keep at
least 1.5 um from the plates above and below them.
