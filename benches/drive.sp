f0 and Q of hopsack_biquad at the driver and load ends
* ==============================================================================
* drive.sp  f0 and Q with a stiff and a 1 kohm driver, 2.00 and 2.05 pF
* ==============================================================================

.include benches/ac_fixture.inc

.control
set wr_singlescale
set wr_vecnames
save v(vout)

* End 1 is a stiff driver (1 mohm, since ngspice refuses a resistor of zero)
* with 2.00 pF, end 2 a 1 kohm driver with 2.05 pF. The post step reads the
* pole pair off each drive_END_CELSIUS.txt.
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
    wrdata drive_{$end}_{$celsius}.txt real(v(vout)) imag(v(vout))
  end
end
.endc

.end
