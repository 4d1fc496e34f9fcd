large-signal response of hopsack_biquad
* ==============================================================================
* large.sp  gain and THD for 200 mVpp at 20 kHz
* ==============================================================================

.include benches/ac_fixture.inc

* input amplitude, 200 mVpp by default
.param amp = 0.1
.csparam amplitude = {amp}

.control
save v(vin) v(vout)

* sine about the common mode, six periods
alter @vsig[sin] = [ 0.4 $&amplitude 20k ]
tran 20n 300u 0 20n

* fourier reads the last period. Its results land in vectors named by call
* and signal, fourier11 and thd11 for vout and fourier12 for vin here.
set fourgridsize = 2500
let vout_fund = -1
let vin_fund  = -1
let thd_pct   = -1
if time[length(time) - 1] > 299.99u
  fourier 20k v(vout) v(vin)
  let vout_fund = fourier11[1][1]
  let vin_fund  = fourier12[1][1]
  let thd_pct   = thd11
end

* gain against the IP's own input pin, after the 1 kohm source resistor
if vin_fund > 0
  if vout_fund > 0
    let gaindb = 20*log10(vout_fund/vin_fund)
    echo "gain_db = $&gaindb"
  end
end
if thd_pct > 0
  let thddbc = 20*log10(thd_pct/100)
  echo "thd_dbc = $&thddbc"
end
.endc

.end
