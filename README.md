# LOIRX receive channel

LOIRX is the receive channel of one pixel of an ultrasonic fingerprint sensor, in SKY130. A two-electrode AlN PMUT is driven on its outer electrode by a 32 V pulser outside the IP and sensed on its inner electrode. Because transmit and receive use separate electrodes, the channel needs no high-voltage T/R switch: a series switch of 5 V devices (SW1) isolates the inner electrode during the burst while its shunt holds the electrode at ground, and a 1.8 V transmission gate (SW2) holds a self-biased inverter LNA at its trip point. After the burst the switches release in a fixed order, the LNA becomes a charge amplifier around a 1 x 1 um MIM capacitor, and a PMOS source follower in its own n-well drives the 1 pF sampling load. A SystemVerilog sequencer makes the four-cycle 2.4 MHz burst and the switch timing.

## 1 Block diagram

```
  pulser 32 V --200R-- outer --+-- C_OUTER 216f
                               |
                            C_COUPLE 23f
                               |
  vs --C_INNER 262f------- inner --[SW1 series]-- lna_in --[LNA]-- lna_out --[BUF]-- out -- 1 pF
                               |                    |  |__ Cf MIM __|  |
                          [SW1 shunt]               |_____[SW2]________|
                               |
                              vss
  loirx_seq: clk rst_n start -> tx shunt_on series_on reset_on
  shunt_on -> [level shifter] -> shu_g    series_on -> [level shifter] -> ser_g    reset_on -> SW2
```

The channel `loirx_rx` has the ports below.

| Port | Direction | Function |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V core rail |
| vddhv | supply | 3.0 to 3.6 V rail, SW1 gate drive only |
| vss | supply | ground |
| inner | analog | PMUT inner electrode |
| out | analog | buffered output into the 1 pF sampling load |
| shunt_on | input | SW1 shunt on, from the sequencer |
| series_on | input | SW1 series switch on, from the sequencer |
| reset_on | input | SW2 closed, from the sequencer |

## 2 Results

The datasheet is `doc/datasheet.rst`. The figures below come from `signoff run signoff/loirx.toml --only spec` (the `make datasheet` run), run on 2026-12-23 on the drawn core. Every row simulates the netlist that Magic extracts from `build/layout/loirx_rx.gds` (capacitance only), with the wiring between the leaves. The echo and start-up benches also hold kit `sky130_fd_sc_hd__buf_2` cells as the sequencer's output drivers, simulated from the kit's SPICE netlist, so signoff labels their rows as on the schematic although the channel in them is the extracted core. The SNR and model rows come from the channel model, whose bench takes its parameters from block runs of the extracted core at each corner. The table gives every row at each of the five corners of the specification.

| Row | Limit | tt | sf_cold | fs_cold | ss_hot | ff_hot | Bench |
|---|---|---|---|---|---|---|---|
| Integrated noise, 1.9 to 2.9 MHz, source-referred (uVrms) | at most 8 | 4.97 | 5.05 | 4.51 | 6.48 | 5.43 | `noise`, `.noise` |
| Gain, source to output, 2.4 MHz (dB) | at least 18 | 20.71 | 21.16 | 20.80 | 20.76 | 19.31 | `ac` |
| LNA gate during the burst, VDD minus the highest gate (V) | at least -0.2 | 1.07 | 1.00 | 0.88 | 0.93 | 1.20 | `echo` |
| LNA gate during the burst, lowest (V) | at least -0.2 | 0.73 | 0.62 | 0.74 | 0.68 | 0.77 | `echo` |
| Recovery 2.5 us after the burst's end, decaying ring's envelope plus offset (mV) | at most 5 | 2.92 | 3.08 | 2.95 | 3.14 | 2.68 | `echo` |
| Recovery over six mismatch samples (mV) | at most 5 | 2.916 to 2.925 | | | | | `echo` |
| Power from both rails (mW) | at most 0.9 | 0.854 | | | | | `echo` |
| Echo gain, whole channel with its sequencer (dB) | at least 18 | 20.72 | | | | | `echo` |
| Echo gain at every corner (dB) | at least 18 | 20.72 | 21.20 | 20.79 | 20.76 | 19.29 | `echo` |
| Receive loop phase margin, at the crossing or the loop gain's peak (deg) | at least 60 | 165.4 | 135.9 | 143.7 | 144.0 | 166.6 | `loop` |
| Reset loop phase margin, worse of the two reset states (deg) | at least 45 | 61.8 | 58.4 | 77.1 | 67.7 | 57.8 | `loop` |
| Start-up from the later rail's 99% crossing, safe state checked (ns) | at most 1000 | 257.4 | 264.3 | 265.9 | 263.0 | 259.8 | `startup` |
| Receive loop gain against A Cf / (C_INNER + Cp + Cf) (dB, own row) | within 1 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | `loop` |
| Pulse-echo SNR at 67 Pa, channel noise (dB) | at least 22, stretch and own row 27 | 29.78 | 29.64 | 30.62 | 27.48 | 29.01 | `model`, model on `.noise` |
| Model gain against the transistors (dB) | at most 1 | 0.0000 | 0.0000 | 0.0000 | 0.0006 | 0.0002 | `model`, model |
| White vdd noise that adds 2 uVrms at the source (nV/rtHz, own row) | at least 4.5 | 7.31 | 6.80 | 7.83 | 7.27 | 6.58 | `psr` |
| White vddhv noise that adds 2 uVrms at the source (nV/rtHz, own row) | at least 15 | 18.35 | 18.33 | 18.31 | 18.70 | 18.06 | `psr` |
| Echo at 1 dB compression of the echo gain (Pa peak to peak, own row) | at least 670 | 16,730 | 12,010 | 16,180 | 14,730 | 17,000 | `range` |

The sequencer's rows run once: its testbench makes 25,357 checks with no failure (`seq_tb`), no output is unknown after six clock edges of reset (`seq_reset`), and the stock OpenROAD flow on sky130hd routes it with no violation and 39.08 ns of setup and 0.162 ns of hold slack at the slow and fast corners with a 5% derate (`seq_flow`). A whole `signoff run signoff/loirx.toml` ends in SIGNOFF PASS with its four planted faults caught, the exchanged shifter outputs at both the echo and the start-up rows.

The SNR row takes the transistor channel's `.noise` spectrum at `out` through the band-pass, with the model's echo. The datasheet gives the rails' noise limits (4.5 nV/rtHz on vdd and 15 nV/rtHz on vddhv over the band), the output range and the SNR with the PMUT's own thermal noise at every corner.

The core alone is signed off by `signoff run signoff/loirx_rx.toml`, which ended in SIGNOFF PASS on the same day: zero DRC errors in Magic's full rules and the kit's KLayout deck, an LVS match of the core with its five leaves, and three rows of the core's own with margin, at every corner on the extracted core. The noise is at most 7.4 uVrms (6.48 at ss_hot), the recovery at most 4.5 mV (3.14 at ss_hot), and the worst wire or via current at most half the kit's DC limit (0.444 at ff_hot, from the `em` bench).

The receive loop gain crosses unity at sf_cold, fs_cold and ss_hot with 135.9 degrees or more. At tt and ff_hot it stays below one (a peak of -0.12 and -3.06 dB), and the row then takes the margin at the peak, 165.4 and 166.6 degrees. The reset loop is probed with SW2 closed in both states that the frame gives it, the burst state and the state before SW2 opens, and the row takes the worse. The start-up bench steps each rail in 10 ns, in both orders, with the sequencer in reset from the start, and times settling from the later rail's own 99% crossing: 257 to 266 ns, most of it the sequencer's reset after vdd arrives (six clock edges). A third case brings vdd up last over 100 us and is judged on the safe state alone, and the bench fails unless every case ends in the safe state. The stretch noise row (5 uVrms) is met at tt and fs_cold and missed at the three other corners, 6.48 uVrms at ss_hot, and the stretch SNR row of 27 dB is met at every corner and held by an own row.

The LNA's NMOS is 24.4/0.35 um, shorter than the PMOS's 0.5 um: at ss_hot it raises the SNR from 26.67 to 27.48 dB at 0.854 mW at tt, with 30% less gate area at `lna_in`. What reaches `out` after SW2 opens is the PMUT's own ring, which decays with a 292 ns time constant, so the recovery figure is the envelope of a decaying ring fitted at the check plus the offset from the mean before the echo, taken 2.5 us after the burst's end at cycle 32, four periods after its first edge. Taken 2.5 us after the last drive edge (cycle 28) it would read 4.95 to 5.94 mV. The noise row keeps 1.52 uVrms of margin at ss_hot, where the LNA gives 77% of the noise power, SW1 18% and the level shifters' drivers 1.3%. The gain and echo rows keep 1.31 and 1.29 dB at ff_hot. Each block's bench was also run once outside CI at seven crossings of the corner ranges (`make crossings`, table in `doc/crossings.rst`), where every row holds but power, which the specification bounds at tt alone. The lowest gain there is 18.81 dB, at ff, 85 C with res and cap high, and the highest noise 6.43 uVrms at ss, 85 C with res and cap low.

The pulse-echo frame at tt is shown below. It is generated by `make datasheet` (`loirx/plots.py`, which needs matplotlib) from the trace file of the echo run at tt on the extracted core. The series switch closes at 3.07 us, SW2 opens at 4.64 us, and the echo arrives 5.84 us after the burst starts (grey line).

![Pulse-echo frame at tt](doc/echo_tt.png)

The drawn core, 68 x 59 um under the 80 um PMUT, is shown below (`make datasheet`, `loirx/layout_png.py`, from the GDS that `make layout` builds). The level-shifter twins, each with its 5 V output driver at the top, sit at the bottom left on the three supply rails, SW1 with its long shunt above them, the LNA in the middle with SW2 over its input side, and the follower with its bias resistor on the right.

![Drawn core](doc/loirx_rx.png)

Every row of the specification is met and every part of it is built. The pending list `signoff/pending` holds one own row of the column, `col_isolation_return`, with its figures and reason (section 3). Design review findings and the runs that cover them are in `doc/design_review.rst`, and design failures met on the way are in `doc/failures.rst`.

## 3 Column

`loirx_col` puts eight pixels on one column line `col`, read by one follower at its foot. A pixel `loirx_px` is the channel without its follower, with a pfet_01v8_hvt power gate on its LNA, a 1.2/2.4 um transmission gate from `lna_out` to `col`, and gating logic that holds a pixel that is not selected in the safe state with its LNA unpowered and its select open. Only the selected pixel draws the LNA's current. Every pixel's SW1 shunt returns to `pcom`, the PMUTs' common electrode, which joins vss at the foot alone, so a pixel's echo current closes through its own PMUT and never flows in an LNA's ground. The column sequencer `loirx_col_seq` samples a row address with `start`, drives a one-hot `row_sel` that changes only in the safe state, and begins the burst after a wake interval of 16 cycles.

```
  row_sel[k] --[loirx_pctl]-- shunt, series, reset, sleep, select of pixel k
  pixel k:  inner_k -[SW1]- lna_in -[LNA, power gate]- lna_out -[select]-+
                                                                         col --[loirx_buf]-- out -- 1 pF
  pixel k's PMUT common and SW1 shunt source -- pcom -- foot, joined to vss and the pulser's ground
  loirx_col_seq: clk rst_n start row[2:0] -> tx shunt_on series_on reset_on row_sel[7:0]
```

| Port | Direction | Function |
|---|---|---|
| vdd, vddhv, vss | supply | as the channel's, at the foot |
| pcom | supply | the PMUTs' common electrode, at the foot, joined to vss and the pulser's ground there alone |
| inner0 to inner7 | analog | PMUT inner electrodes, pixel 0 at the far end of `col` |
| out | analog | buffered output into the 1 pF sampling load, at the foot |
| row_sel0 to row_sel7 | input | pixel selected, 1.8 V, one-hot |
| shunt_on, series_on, reset_on | input | the frame's switch controls, shared |

The column is drawn: one Magic script draws the pixel as a tile 56.9 um wide and 80 um tall, the PMUT's pitch, from the channel's leaves and three more (the power gate, the select and the gating logic), and another repeats it eight times with the follower at the foot, 57 x 674 um in all. A metal4 channel on the tile's left carries the supplies, the frame lines and eight `row_sel` tracks, and each tile taps its own track, so every tile is drawn alike. `pcom` is a 17.2 um metal5 plate over that channel, 0.135 ohm a tile. `col` runs alone on metal4 at the right edge, at least 6 um from every other line. The column is signed off in `signoff/loirx_col_core.toml` (zero DRC errors in Magic and KLayout, LVS match of the tile and the column, its LEF checked, and the planted fault `col_row_sel_exchanged`, two tiles' `row_sel` taps exchanged, caught by LVS), and every row in `signoff/loirx_col.toml` simulates the extracted column. The core and the column have LEF views (`lef/`) that block metal1 to metal5 over the whole block but at the pins, with the supply pins at the edge (the column's at its foot) and their use given, each checked against the one built from the layout and by `loirx/lef.py` in `make test`, and Verilog stubs (`verilog/`).

The column's rows are the project's own. The figures below come from `signoff run signoff/loirx_col.toml --only spec` on 2026-12-23, with the selected pixel at the far end of `col`. A whole `signoff run signoff/loirx_col.toml`, its two planted faults included, ends in SIGNOFF OPEN, every row met but the pending own row `col_isolation_return`. The pulse-echo and reset rows hold the kit's output cells from SPICE, so signoff labels them as on the schematic although the column in them is extracted.

| Row | Limit | tt | sf_cold | fs_cold | ss_hot | ff_hot | Bench |
|---|---|---|---|---|---|---|---|
| Far pixel's noise (uVrms) | at most 8 | 5.01 | 5.08 | 4.87 | 6.57 | 5.47 | `col_noise` |
| Far pixel's gain at 2.4 MHz (dB) | at least 18 | 20.71 | 21.16 | 20.81 | 20.76 | 19.32 | `col_ac` |
| Echo gain, whole column with its sequencer (dB) | at least 18 | 20.74 | 21.19 | 20.79 | 20.77 | 19.29 | `col_echo` |
| Recovery 2.5 us after the burst's end, envelope plus offset (mV) | at most 5 | 2.92 | 3.08 | 3.00 | 3.14 | 2.68 | `col_echo` |
| Reset loop margin with `col`, both states (deg) | at least 45 | 72.5 | 64.3 | 97.4 | 84.2 | 70.4 | `col_loop` |
| Select pole with `col` (MHz) | at least 20 | 447 | 498 | 42.6 | 164 | 717 | `col_ac` |
| Isolation from the seven other pixels, rails' resistance in place (dB) | at least 60, own 80 | 98.4 | 98.4 | 98.3 | 98.4 | 98.4 | `col_isolation` |
| Power, one pixel selected (mW) | at most 0.9 | 0.847 | | | | | `col_power` |
| Standby power of one tile, by rail (uW) | at most 1 | | | | | 0.503 | `col_standby` |
| Second frame's gain less the first's (dB) | within 0.2 | 0.0000 | | | | | `col_frames` |
| Shunt and series switch both on after a reset in the receive window (ns) | 0 | 0 | | | | | `col_reset` |

Over six mismatch samples at tt the far pixel's gain spans 20.706 to 20.736 dB and the select's pole 422 to 498 MHz. The isolation bench places each rail's resistance between the extracted tiles from the widths that the layout scripts draw. With each tile's shunt and PMUT on its own vss instead of `pcom`, the same bench reads 97.6 dB at fs_cold but 101.5 to 123.0 dB at the other corners, because the LNA rejects a ground move shared with its own PMUT by 26 to 52 dB, so the own row that asks `pcom` to read better at every corner stays pending. What `pcom` removes is the burst and echo current in the LNAs' ground: the far LNA's vss moves by -122.9 to -128.9 dB of a neighbour's source with `pcom`, against -71.2 dB with the shunts on vss. The column model's rail term gives 98.2 dB at eight pixels and 48.9 dB at 128, and the datasheet states the integration rule: at most 37.8 mohm a tile from any tile's `pcom` to the foot, with the PMUT array's own common plate, for 60 dB at 128 pixels.

## 4 Running

The project needs the sign-off command `signoff`, which runs the benches at the corners of the specification and judges each figure. Only a run whose last line is SIGNOFF PASS is signed off, and SIGNOFF OPEN means that every miss is on the pending list. It also needs ngspice 45 with d_cosim and Icarus support, Icarus Verilog, xschem, Magic, Yosys and OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, the sky130A PDK under `$PDK_ROOT`, and Python 3 with the packages of `requirements.txt`. `make all` builds the leaf netlists, both sequencers, the layout of the leaves, the core, the pixel tile and the column, their schematics for LVS, and the LEF views of the core and the column.

The main job, the pulse-echo bench at tt, builds the netlists and the sequencer and runs the whole channel:

```
make echo
```

The tests of the measurements:

```
make test
```

`make check` runs the tests and the sign-off of every configuration in `signoff/`, as CI does, and make stops with a message naming `PDK_ROOT` or `FLOW_HOME` where either does not hold the kit or the flow. `.ci/run` installs what it uses, builds from source, runs the tests and signs off every configuration in `signoff/`. `make crossings` runs each block's bench at the seven corner crossings outside CI and writes `doc/crossings.rst`, and the column's short benches into `doc/col_crossings.rst`. `make datasheet` reruns every row and writes the datasheet's tables and plots. `python3 -m loirx.model PARAMETERS.json ... --table T.rst --plot P.png` predicts the SNR against echo pressure and input capacitance from the model bench's parameter files.

## 5 Files

| Path | Holds |
|---|---|
| xschem/ | leaf schematics and symbols: loirx_sw1, loirx_lshift, loirx_lna, loirx_sw2, loirx_buf, and the pixel's loirx_pgate, loirx_sel, loirx_pctl |
| spice/loirx_rx.spice | the channel of leaves, the core's schematic |
| spice/loirx_px.spice, spice/loirx_col.spice | the pixel and the column of eight |
| layout/ | Magic scripts, one for each leaf, one that places and wires the core, and the pixel tile and column scripts |
| lef/, verilog/ | the LEF views of the core and the column, written by `layout/lef.tcl` and checked against the built ones, and the Verilog stubs of the core and the column |
| rtl/loirx_seq.sv, rtl/loirx_col_seq.sv | the T/R sequencer and the column sequencer |
| tb/ | the sequencer's self-checking testbench and reset test |
| flow/ | the sequencer's OpenROAD flow script, configuration and constraints |
| benches/ | ngspice decks, the PMUT bench model and the crossings configurations of the channel and the column |
| loirx/ | the channel and column model, Python measurements, the noise, model and split-rail benches' commands, the LEF check, plots and tables |
| tests/ | pytest and its cases, and the planted faults (`tests/faults/`) |
| signoff/ | sign-off configurations of the channel, the core and the column, the locked limits and the pending list |
| doc/ | datasheet, design review, design failures, corner crossings, recorded attempts and plots |
