* ==============================================================================
* ac_fixture.inc  filter, sources and load for the small-signal decks
* ==============================================================================

.include spice/hopsack_biquad.spice

* supply and sources
vdd     vdd     0  {vdd}
vsig    sig     0  dc 0.4 ac 1
rsig    sig     vin   1k
vref    cmref   0  dc 0.4
rcm     cmref   vcm   5k

* device under test and its load
xdut    vdd 0 vin vcm vout  hopsack_biquad
cload   vout    0  2p
