f0 and Q of hopsack_biquad at the driver and load ends
* ==============================================================================
* drive.sp  f0 and Q with a stiff and a 1 kohm driver, 2.00 and 2.05 pF
* ==============================================================================

.include benches/ac_fixture.inc

.control
setplot const
let failed = 0
let f0ends = vector(6)
let index  = 0
save v(vout)

* End 1 is a stiff driver (1 mohm, since ngspice refuses a resistor of zero)
* with 2.00 pF, end 2 a 1 kohm driver with 2.05 pF.
foreach end 1 2
  if $end = 1
    alter rsig = 1e-3
    alter cload = 2.00e-12
  else
    alter rsig = 1e3
    alter cload = 2.05e-12
  end

  foreach celsius -40 27 125
    option temp=$celsius
    ac dec 100 100 10meg

    * f0 at -90 degrees, Q as |H(f0)|/|H(DC)|
    let fcross = -1
    let hdc    = -1
    let hpeak  = -1
    meas ac fcross when vp(vout)=-1.5707963 cross=1
    meas ac hdc    find vm(vout) at=100
    meas ac hpeak  find vm(vout) at=fcross
    if (fcross > 0) & (hdc > 0) & (hpeak > 0)
      let q    = hpeak/hdc
      let fkhz = fcross/1000
      echo "f0_khz = $&fkhz"
      echo "q = $&q"
      if $celsius = 27
        echo "f0_nom_khz = $&fkhz"
      end
      echo "f0 at end $end, $celsius C: $&fkhz kHz, Q $&q"
      let const.f0ends[const.index] = fcross
    else
      let const.failed = 1
      echo "f0_khz = failed"
    end
    let const.index = const.index + 1
  end
end

* f0 of the loaded end against the stiff end, worst of the three temperatures
setplot const
if failed = 0
  let shift = 100*vecmax(abs(f0ends[3,5]/f0ends[0,2] - 1))
  echo "f0_ends_pct = $&shift"
end
.endc

.end
