transistor filter figures for the behavioural model
* ==============================================================================
* model_filter.sp  responses and node admittances of the filter
* ==============================================================================
* Completed by benches/model.py, which puts the kit header and the cells in
* front of this deck and fits the pole pair of each response_T.txt. The deck
* echoes the extraction frequency at each temperature T and writes
* column_T_B_N.txt, the voltages of vinf, n1 and vout for a test current into
* node N (0 for vinf, 1 for n1, 2 for vout), at the extraction frequency
* (B = 1) and at 10 MHz (B = 2), with the source at AC ground behind its 1 kohm.

.include benches/ac_fixture.inc

* AC test currents into the pole's output and the two integrating nodes
iinj0    0        xdut.vinf dc 0 ac 0
iinj1    0        xdut.n1  dc 0 ac 0
iinj2    0        vout     dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
set numdgt = 12
setplot const
let kboltz_q = 8.617333e-5
let ratio_lo = 0.7 * 1.3
let ratio_hi = 1.3 * 1.3
let fcap     = 0
let fnow     = 0
let phit     = 0

foreach celsius -40 -20 0 27 45 65 85 105 125
  option temp=$celsius
  let const.phit = const.kboltz_q * ($celsius + 273.15)

  * reference in its running state
  op
  let ratio = v(xdut.xref.ns) / (const.phit * ln(8))
  if ratio < const.ratio_lo
    echo "FAILED: reference not running at $celsius C"
  end
  if ratio > const.ratio_hi
    echo "FAILED: reference not running at $celsius C"
  end
  destroy all

  * response for the pole pair
  alter @vsig[acmag] = 1
  alter @iinj0[acmag] = 0
  alter @iinj1[acmag] = 0
  alter @iinj2[acmag] = 0
  ac dec 100 100 10meg
  wrdata response_{$celsius}.txt real(v(vout)) imag(v(vout))

  * The extraction frequency is the -90 degree point of vout against vinf,
  * which leaves the input pole out and so lies near the pair's f0 (189 kHz
  * against 196 kHz at tt, 27 C).
  let shift = cph(v(vout)) - cph(v(xdut.vinf))
  meas ac fext when shift=-1.5707963 cross=1
  echo "filter $celsius $&fext"
  let const.fcap = fext
  destroy all

  * impedance columns with the input at AC ground, at fext and at 10 MHz
  alter @vsig[acmag] = 0
  foreach fsel 1 2
    if $fsel = 1
      let const.fnow = const.fcap
    else
      let const.fnow = 10e6
    end
    foreach node 0 1 2
      alter @iinj0[acmag] = 0
      alter @iinj1[acmag] = 0
      alter @iinj2[acmag] = 0
      alter @iinj{$node}[acmag] = 1
      ac lin 1 $&const.fnow $&const.fnow
      wrdata column_{$celsius}_{$fsel}_{$node}.txt v(xdut.vinf) v(xdut.n1) v(vout)
      destroy all
    end
  end
  alter @iinj0[acmag] = 0
  alter @iinj1[acmag] = 0
  alter @iinj2[acmag] = 0
  alter @vsig[acmag] = 1
end

echo "done"
.endc

.end
