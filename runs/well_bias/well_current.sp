forward current of one input pair's n-well against its tail
* ==============================================================================
* well_current.sp  well current and forward bias of gm1's pair
* ==============================================================================

.include spice/hopsack_biquad.spice

* supply and sources
vdd     vdd     0  {vdd}
vsig    sig     0  dc 0.4
rsig    sig     vin   1k
vref    cmref   0  dc 0.4
rcm     cmref   vcm   5k

* device under test and its load
xdut    vdd 0 vin vcm vout  hopsack_biquad
cload   vout    0  2p

.control
* Forward current of the eight pair devices' source junctions, and the
* currents of the clamp, the bleed and the released pre-charge switch, its
* channel and drain junction together. Needs the schematic of ota, since an
* extracted ota renumbers its devices.
foreach level 0.4 0.5
  alter @vsig[dc] = $level
  foreach celsius -40 27 125
    option temp=$celsius
    op
    let junction = 0
    let junction = junction + @m.xdut.xgm1.xpa1.msky130_fd_pr__pfet_01v8[ibs]
    let junction = junction + @m.xdut.xgm1.xpa2.msky130_fd_pr__pfet_01v8[ibs]
    let junction = junction + @m.xdut.xgm1.xpa3.msky130_fd_pr__pfet_01v8[ibs]
    let junction = junction + @m.xdut.xgm1.xpa4.msky130_fd_pr__pfet_01v8[ibs]
    let junction = junction + @m.xdut.xgm1.xpb1.msky130_fd_pr__pfet_01v8[ibs]
    let junction = junction + @m.xdut.xgm1.xpb2.msky130_fd_pr__pfet_01v8[ibs]
    let junction = junction + @m.xdut.xgm1.xpb3.msky130_fd_pr__pfet_01v8[ibs]
    let junction = junction + @m.xdut.xgm1.xpb4.msky130_fd_pr__pfet_01v8[ibs]
    let tail = 0
    let tail = tail + abs(@m.xdut.xgm1.xtail1.msky130_fd_pr__pfet_01v8[id])
    let tail = tail + abs(@m.xdut.xgm1.xtail2.msky130_fd_pr__pfet_01v8[id])
    let tail = tail + abs(@m.xdut.xgm1.xtail3.msky130_fd_pr__pfet_01v8[id])
    let tail = tail + abs(@m.xdut.xgm1.xtail4.msky130_fd_pr__pfet_01v8[id])
    let tail = tail + abs(@m.xdut.xgm1.xtail5.msky130_fd_pr__pfet_01v8[id])
    let tail = tail + abs(@m.xdut.xgm1.xtail6.msky130_fd_pr__pfet_01v8[id])
    let tail = tail + abs(@m.xdut.xgm1.xtail7.msky130_fd_pr__pfet_01v8[id])
    let clampna = 1e9*abs(@m.xdut.xwb1.xlim.msky130_fd_pr__pfet_01v8[id])
    let bleedna = 1e9*abs(@m.xdut.xwb1.xbleed.msky130_fd_pr__pfet_01v8[id])
    let switchna = 1e9*(abs(@m.xdut.xwb1.xsw.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xwb1.xsw.msky130_fd_pr__pfet_01v8[ibd]))
    let forward = 1000*(v(xdut.xgm1.cs) - v(xdut.well1))
    let vsd     = 1000*(v(vdd) - v(xdut.xgm1.cs))
    let junctionna = 1e9*junction
    let tailua     = 1e6*tail
    let share      = 1e2*junction/tail
    echo "vin $level V, $celsius C"
    echo "well_forward_mv = $&forward"
    echo "junction_na = $&junctionna"
    echo "tail_ua = $&tailua"
    echo "junction_share_pct = $&share"
    echo "tail_vsd_mv = $&vsd"
    echo "clamp_na = $&clampna"
    echo "bleed_na = $&bleedna"
    echo "switch_na = $&switchna"
  end
end
.endc

.end
