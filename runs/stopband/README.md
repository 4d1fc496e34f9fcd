# Stop-band floor

The magnitude response of vout levels off at about −39 dB above 3 MHz instead of falling at 40 dB a decade. This record was made once, outside CI, on 2026-12-23, on the extracted core at tt (1.8 V, 27 °C): `ota` and `bias_mirror` from their extracted layouts (capacitance only), the rest schematic.

The deck was the one that `signoff sim signoff/hopsack_biquad.toml ac --corner tt` writes (`spec/ac/tt/run.sp` with its `cells.spice`), with its control section replaced by `ac lin 5 1meg 9meg` and `print vdb(vout)`. The second run adds `vforce xdut.pbias vdd 0`, which shorts pbias to vdd and switches every tail off while all capacitances stay in place. Each deck ran alone in `ngspice -b`.

The table gives |vout/vsig| in dB.

| Frequency | Filter running | Every tail off |
|---|---|---|
| 1 MHz | −31.09 | −46.34 |
| 3 MHz | −41.48 | −46.34 |
| 5 MHz | −39.38 | −46.34 |
| 7 MHz | −39.18 | −46.34 |
| 9 MHz | −39.34 | −46.34 |

With every tail off, the filter passes vin to vout at a flat −46.3 dB, so a capacitive path through the OTAs' input devices couples the two pins. With the tails running, the coupled signal adds to the loop's response, which gives the notch near 2 MHz and the floor of about −39 dB above it. The runs did not separate the paths further (gm1's inverting gate sits on vout, and gm2's drain on vout).
