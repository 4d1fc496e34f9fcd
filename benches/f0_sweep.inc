* ==============================================================================
* f0_sweep.inc  responses of vout at nine temperatures
* ==============================================================================
* Needs a deck with the filter output on vout and its AC source at 1 V. Each
* temperature's response goes to response_CELSIUS.txt in the run folder, where
* the bench's post step reads f0, Q and DC gain off the complex pole pair.
* With the variable heads set, the head of the reference's high_po segment is
* given the body's temperature coefficient, which the kit's model leaves out,
* and the deck must define headtc1 and headtc2 with .csparam.

.control
set wr_singlescale
set wr_vecnames
save v(vout)

* head value, kept in the constant plot so that every ac plot sees it
setplot const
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
  wrdata response_{$celsius}.txt real(v(vout)) imag(v(vout))
end
.endc
