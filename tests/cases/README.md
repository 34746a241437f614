# Test cases

Run folders written by hand for the measurement tests, each with a known answer.

| Case | Known answer |
|---|---|
| `boundary_half_lsb` | trips 17.0 and 49.5 cycles into the fine phase, so the span is 32.5 codes and `untrimmed_lsb` is +0.5 |
| `oxide_two_levels` | one thick-oxide device in each of two levels and one thin-oxide device: six stress terms on three saved nets; `broken.spice` names a missing subcircuit and must fail |
| `characterised_offset_13mv` | a parameter file written by the boundary bench's characterisation of the schematic at tt, seed 1, on commit 131fd2b, whose comparator offset is +13.5 mV; the search must end within 0.5 LSB at step 14 and below code 63 |
