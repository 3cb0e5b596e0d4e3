# Circuits

Every leaf block of the lane is one hand-written `.subckt` in its own file. `rx_frontend.sp` and
`rx_lane.sp` are the levels above; the benches include them and they are not cells of the
sign-off configuration.

## Devices

Devices are the kit's `nmos_lvt` and `pmos_lvt` at `l=20n`, sized by `nfin`. Instance names start
with `N`. Every device carries junction areas and perimeters from its fin count by one estimate:
a source or drain region 27 nm wide per fin (the fin pitch) and 34 nm long (the contacted poly
pitch less the gate), so

    asej = adej = nfin * 27 nm * 34 nm        = nfin * 9.18e-16 m^2
    psej = pdej = 2 * (nfin * 27 nm + 34 nm)  = nfin * 5.4e-8 m + 6.8e-8 m

| nfin | asej, adej (m^2) | psej, pdej (m) |
|---|---|---|
| 1 | 9.180e-16 | 1.220e-07 |
| 2 | 1.836e-15 | 1.760e-07 |
| 3 | 2.754e-15 | 2.300e-07 |
| 4 | 3.672e-15 | 2.840e-07 |
| 5 | 4.590e-15 | 3.380e-07 |
| 6 | 5.508e-15 | 3.920e-07 |
| 8 | 7.344e-15 | 5.000e-07 |
| 10 | 9.180e-15 | 6.080e-07 |
| 12 | 1.102e-14 | 7.160e-07 |
| 16 | 1.469e-14 | 9.320e-07 |
| 20 | 1.836e-14 | 1.148e-06 |
| 24 | 2.203e-14 | 1.364e-06 |
| 32 | 2.938e-14 | 1.796e-06 |

Shared source and drain regions are not merged, so the estimate errs high.

## Passives and wires

The kit has no resistor or capacitor, so passives are ideal elements spread by the corner:
every resistor is written `{R*rscale}` and every capacitor `{C*cscale}`. Every local net of a
cell carries `{0.15f*wscale*cscale}` to `vss`. Long nets carry the estimate below at the level
that owns them (front end or lane), per wire.

| Long net | Estimate per wire | Placed in |
|---|---|---|
| pad to CTLE input | 6 fF | rx_frontend |
| CTLE stage 1 to stage 2 | 2 fF | rx_frontend |
| CTLE output to the four slicers | 8 fF | rx_lane |
| each phase ph[k] to both muxes | 12 fF | rx_lane |
| mux output to its slicers | 6 fF | rx_lane |
| data clock to clkdiv4, divided clocks to the demuxes | 8 fF | rx_lane |
| slicer output to its demux | 4 fF | rx_lane |
| demux outputs and c2 to the logic | 20 fF | rx_lane |

The estimates take 0.2 fF/um over the floorplan lengths of a lane about 60 um wide.

## Rules

- One supply `vdd`, ground `vss`. Bias is made inside each block from `vdd`.
- No ideal source, switch, delay or amplifier stands in or between the blocks.
- A cell never instantiates another cell of the library. Private subcircuits of a cell are
  named with the cell's name as a prefix (`slicer_latch`), so that no two files define one name.
- Every device and passive carries a short comment with the reason for its size.
