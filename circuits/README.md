# Circuits

Every leaf block of the lane is one hand-written `.subckt` in its own file, and these cells make
the library of the sign-off configuration.

| Cell | Ports | Function |
|---|---|---|
| rx_term | padp padn vdd vss | 150 fF of pad and ESD a leg, 50 ohm a leg to a centre tap at 0.70 VDD from a 6 and 14 kohm divider, decoupled by 2 pF |
| ctle_stage | inp inn outp outn b0 b1 b2 vdd vss | NMOS pair of 128 fins with resistive loads and split tails mirrored from a resistor-fed diode. A set boost bit opens its degeneration shunt and closes its 32, 64 or 128 fF branch. rload, rbias and rdegen are instance parameters |
| ctle_offset | outp outn c0 c1 c2 c3 c4 c5 c6 vdd vss | common offset trim on the second CTLE stage's loads. An NMOS pair on a tail mirrored from a resistor-fed reference steers its current between the outputs, and two PMOS pushes from the same reference return about half of it to each, so the common mode stays near its place. The pair's gates hang on two complementary 7-bit R-2R ladders, the p ladder on the code pins c6..c0 (offset binary, 64 near zero) and the n ladder on inverters of them, so a higher code raises outp - outn. The resistors and the drivers of the code pins set the steps, and the benches drive each pin through 100 ohm, less than the logic's standard-cell outputs (datasheet, section Common offset trim). 22 devices |
| slicer | inp inn clk q qb t0 t1 t2 t3 t4 t5 t6 vdd vss | StrongARM latch whose q and qb are driven from the latch nodes and held through precharge by weak keepers. An 8-fin trim pair on the same tail takes its gates from two complementary 7-bit R-2R ladders, the p ladder on the code pins t6..t0 (the offset-binary level) and the n ladder on inverters of them. No capacitor holds the gates, and 0.25 fF from clk lifts each by the step the tail takes off it. 43 devices |
| phase_mux16 | ph0 … ph15 s0 s1 s2 s3 clkp clkn vdd vss | Gray predecode to 16 one-hot lines, each synchronised by two dynamic flops on the complement of its phase and enabled by q1 or q2. Matched nand2 and nor2 trees with split stacks and a three-inverter buffer pass ph(k) to clkp and ph(k+8) to clkn, and a cross-coupled inverter pair on clkp and clkn shares the trees' mismatch between the rising and falling edges |
| clock_buffer | clkp clkn outp outn vdd vss | two inverters a rail. On the data clocks it drives the retimers, the d1 latch and clkdiv4, and on the edge clocks an identical one drives nothing |
| retime_ff | d clk q vdd vss | master and slave clocked inverters with a local clock inverter, capturing on the rising edge, q equal to d |
| retime_latch | d clk q vdd vss | the slave of retime_ff alone, q the complement of d while clk is high and held while it is low |
| clkdiv4 | clkp clkn c4p c4n c2p c2n vdd vss | two differential toggle stages of master and slave clocked inverters with cross-coupled keepers, c4 toggling on clkp rising and c2 on c4p rising, from any start state |
| demux14 | d c4p c4n c2p c2n q0 q1 q2 q3 vdd vss | even bits on c4p rising and odd bits on c4n rising, the older pair kept on c2p rising, and all four launched on c2p falling through static outputs, q0 the oldest |

`rx_frontend.sp` (termination, two stages and the offset trim, ports `padp padn outp outn b0 b1 b2 c0 … c6 vdd vss`) and `rx_lane.sp` (the whole lane) are the levels
above. The benches include them, and they are not cells of the sign-off configuration.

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
| mux output to its slicer and clock buffer | 6 fF | rx_lane |
| buffered data clock to the retimers and clkdiv4, divided clocks to the demuxes | 8 fF | rx_lane |
| slicer outputs to their retimer or latch, retimed bits to the next stage | 4 fF | rx_lane |
| demux outputs and c2p to the logic | 20 fF | rx_lane |

The estimates take 0.2 fF/um over the floorplan lengths of a lane about 60 um wide.

## Rules

- One supply `vdd`, ground `vss`. Bias is made inside each block from `vdd`.
- No ideal source, switch, delay or amplifier stands in or between the blocks.
- A cell never instantiates another cell of the library. Private subcircuits of a cell are
  named with the cell's name as a prefix (`slicer_latch`), so that no two files define one name.
- Every device and passive carries a short comment with the reason for its size.
