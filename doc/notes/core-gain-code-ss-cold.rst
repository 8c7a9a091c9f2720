Gain code at ss_cold
====================

The testmode bench (tm = 10, 320 clocks, schematic) read 194 at tt (+1.0%) and 192 at ff_hot
(0%), but 162 at ss_cold (-15.6%), outside the specification's 4%
(``signoff sim signoff/liamash.toml testmode --corner ss_cold``). The cause is not found yet. The
first suspect is the input mux of liamash_core: its transmission gates have their wells on vdd,
and stage 1 found that such a gate near 0.9 V does not conduct through its pmos at ss_cold, which
leaves only the nmos to carry the undecoupled +FS/4 taps onto Cs1 within phi1. The gain_check row
stays in signoff/pending until the corners are closed.
