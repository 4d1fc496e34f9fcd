* ==============================================================================
* f0_sweep.inc  f0, Q and DC gain at nine temperatures
* ==============================================================================
* Needs a deck with the filter output on vout, its AC source at 1 V, and the
* variable qname, the name under which Q is printed at each temperature. With
* the variable heads set, the head of the reference's high_po segment is given
* the body's temperature coefficient, which the kit's model leaves out, and the
* deck must define headtc1 and headtc2 with .csparam. With the variable
* response set, the magnitude and phase of vout at each temperature are written
* to response_CELSIUS.txt in the run folder.

.control
* accumulators live in the constant plot, so every ac plot sees them
setplot const
let f0list = vector(9)
let index  = 0
let f0nom  = 0
let qnom   = 0
let failed = 0
if $?response
  set wr_singlescale
  set wr_vecnames
end
if $?heads
  let rhead0 = @r.xdut.xref.xrh.rhead[resistance]
end

foreach celsius -40 -20 0 27 45 65 85 105 125
  option temp=$celsius
  if $?heads
    let rhead = rhead0*(1 + headtc1*($celsius - 30) + headtc2*($celsius - 30)^2)
    alter @r.xdut.xref.xrh.rhead[resistance] = $&rhead
  end
  ac dec 100 100 10meg
  if $?response
    wrdata response_{$celsius}.txt vm(vout) vp(vout)
  end

  * f0 at -90 degrees, Q as |H(f0)|/|H(DC)|
  * A measure that failed keeps its -1, and its temperature prints failed.
  let fcross = -1
  let hdc    = -1
  let hpeak  = -1
  meas ac fcross when vp(vout)=-1.5707963 cross=1
  meas ac hdc    find vm(vout) at=100
  meas ac hpeak  find vm(vout) at=fcross
  if (fcross > 0) & (hdc > 0) & (hpeak > 0)
    let q      = hpeak/hdc
    let gaindb = 20*log10(hdc)
    let fkhz   = fcross/1000
    echo "f0_khz = $&fkhz"
    echo "$qname = $&q"
    echo "dc_gain_db = $&gaindb"
  else
    let const.failed = 1
    echo "f0_khz = failed"
  end

  let f0list[index] = fcross
  if $celsius = 27
    let f0nom = fcross
    let qnom  = q
  end
  let index = index + 1
end

* TC_eff over the whole span, only when every temperature was measured
setplot const
if failed = 0
  let span   = vecmax(f0list) - vecmin(f0list)
  let tcppm  = 1e6*span/(f0nom*165)
  let nomkhz = f0nom/1000
  echo "f0_tc_ppm = $&tcppm"
  echo "f0_nom_khz = $&nomkhz"
  echo "q_nom = $&qnom"
else
  echo "f0_tc_ppm = failed"
end
.endc
