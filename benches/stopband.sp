stop-band response of hopsack_biquad
* ==============================================================================
* stopband.sp  worst gain from 5 to 100 MHz over temperature
* ==============================================================================

.include benches/ac_fixture.inc

.control
save v(vout)

foreach celsius -40 27 125
  option temp=$celsius
  ac dec 50 1k 100meg

  * A measure that failed keeps its 999 and voids the temperature.
  let peakdb = 999
  meas ac peakdb max vdb(vout) from=5meg to=100meg
  if peakdb < 900
    echo "stopband_db = $&peakdb"
  else
    echo "stopband_db = failed"
  end
end
.endc

.end
