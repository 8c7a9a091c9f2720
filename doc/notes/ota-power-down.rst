Amplifier current into an unpowered supply
==========================================

With the DAC gate wells on vrefp, the powerup bench still read 8.1 uA into vdd at tt and 43.5 uA
at ff_hot with the references up and the supply at 0 V (see the note on the DAC gate wells).
While vdd is at 0 V every pmos gate of the core sits at 0 V, so the common-mode switches of both
amplifiers and the Ca gates of stage 2 conduct and hold the amplifier outputs near vcm. The pmos
cascodes, whose gate bias vcp is then near 0 V, pass that level on to the fold nodes. The drains
of the folding sources XMP1 and XMP2, with their wells on vdd, were forward biased into the
supply, and their channels conducted as well, because vbp sat near 0 V too.

Fix
---

XMP1, XMP2 and their diode XMB2 now have their wells on the switched well node of the
amplifier, which XMV1 and XMV2 hold at the higher of vdd and vcm. XMB11, a pfet of 1/2 um from
the switched well to vbp with its gate on vdd, pulls vbp up to that well while vdd is at 0 V,
so the folding sources are off and no drain sits above its well. In operation the switched well
is at vdd and XMB11 has no gate drive, so it only leaks into vbp, far below the bias current.
XMB10, XMB5 and XMB7, the other devices with their gates on vbp, have their drains on nodes
that stay low while vdd is at 0 V and keep their wells on vdd. In the layout of liamash_int1 the
row of the folding sources, XMB2 and XMB11 take the switched well.

Results
-------

``signoff sim signoff/liamash.toml powerup --corner tt,ss_cold,ff_hot`` on revision 39ec4a0, with
liamash_int1 from its extraction:

=========  =======================  ========================  =========
corner     into vdd, references up  into vcm, supply up (uA)  leak_ua
           (uA)
=========  =======================  ========================  =========
tt         0.0019                   0.0051                    0.0051
ss_cold    0.00002                  0.00005                   0.00005
ff_hot     0.22                     0.41                      0.41
=========  =======================  ========================  =========

The clock level made no difference in either order. The low-threshold well pair of the
amplifier that followed (see the note on the amplifier well at the crossed corners) leaks more
into vcm at 0 V while the supply is up. The CI run of revision 55f80dc reads 0.0024, 0.00002 and
0.30 uA into vdd and 0.0058, 0.00005 and 0.54 uA into vcm at tt, ss_cold and ff_hot.
