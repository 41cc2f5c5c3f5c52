# LOIRX receive channel

LOIRX is the receive channel of one pixel of an ultrasonic fingerprint sensor, in SKY130. A two-electrode AlN PMUT is driven on its outer electrode by a 32 V pulser outside the IP and sensed on its inner electrode. Because transmit and receive use separate electrodes, the channel needs no high-voltage T/R switch: a series switch of 5 V devices (SW1) isolates the inner electrode during the burst while its shunt holds the electrode at ground, and a 1.8 V transmission gate (SW2) holds a self-biased inverter LNA at its trip point. After the burst the switches release in a fixed order, the LNA becomes a charge amplifier around a 1 x 1 um MIM capacitor, and a native source follower drives the 1 pF sampling load. A SystemVerilog sequencer makes the four-cycle 2.4 MHz burst and the switch timing.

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

The figures below come from `signoff run signoff/loirx.toml`, run on 2026-12-22 on the schematic netlists of the leaves, with the channel's estimated wire loads. No layout is drawn yet, so no figure comes from an extraction, and the channel model does not exist yet. The noise and gain rows of the specification call for extracted figures, so these schematic figures do not yet sign them off. Each row gives its worst corner and the spread over the five corners of the specification.

| Row | Limit | Worst | Corner | Range over corners | Source |
|---|---|---|---|---|---|
| Integrated noise, 1.9 to 2.9 MHz, source-referred | at most 8 uVrms | 7.68 uVrms | ss_hot | 5.54 to 7.68 | schematic, `.noise` |
| Gain, source to output, 2.4 MHz | at least 18 dB | 18.85 dB | ff_hot | 18.85 to 21.81 | schematic, `.ac` |
| LNA gate during the burst, margin below VDD | at least -0.2 V | 0.77 V | fs_cold | 0.77 to 0.97 | schematic, echo run |
| LNA gate during the burst, lowest | at least -0.2 V | 0.70 V | sf_cold | 0.70 to 1.00 | schematic, echo run |
| Recovery, 2.5 us after the burst | at most 5 mV | 1.88 mV | ff_hot | 0.28 to 1.88 | schematic, echo run |
| Recovery over six mismatch samples | at most 5 mV | 0.28 mV | tt | 0.277 to 0.281 | schematic, echo run |
| Power from both rails | at most 0.9 mW | 0.80 mW | tt | | schematic, echo run |
| Echo gain, whole channel with its sequencer | at least 18 dB | 20.69 dB | tt | | schematic, echo run |
| Echo gain at every corner | at least 18 dB | 18.73 dB | ff_hot | 18.73 to 21.83 | schematic, echo run |
| Receive loop phase margin | at least 60 deg | 180 deg | every corner | no unity crossing | schematic, loop bench |
| Reset loop phase margin | at least 45 deg | 66.1 deg | sf_cold | 66.1 to 87.0 | schematic, loop bench |
| Start-up settling after both rails | at most 1000 ns | 0 ns | every corner | both rail orders | schematic, start-up run |
| Pulse-echo SNR at 67 Pa | at least 22 dB | not run | | | model, not built yet |
| Model gain against the transistors | at most 1 dB | not run | | | model, not built yet |

The receive loop gain at 2.4 MHz runs from 0.31 at ff_hot to 0.63 at sf_cold (t0 of -10.3 to -4.0 dB), so the Miller loop has no unity crossing and its bench reports a margin of 180 degrees with its gain margin beside it. The start-up figure is 0 ns because every node is inside its band by the time the second rail finishes its 1 us ramp, in both orders. The stretch noise row (5 uVrms) is missed at every corner.

The pulse-echo frame at tt is shown below (made by `python3 -m loirx.plots` from the echo run's `echo.txt`). The series switch closes at 3.07 us, SW2 opens at 4.64 us, and the echo arrives 5.84 us after the burst starts (grey line).

![Pulse-echo frame at tt](doc/echo_tt.png)

Rows not yet met or not yet built are listed in `signoff/pending` with their reason. Design review findings and the runs that cover them are in `doc/design_review.rst`, and design failures met on the way are in `doc/failures.rst`.

## 3 Running

The project needs the sign-off command `signoff`, which runs the benches at the corners of the specification and judges each figure. Only a run whose last line is SIGNOFF PASS is signed off, and SIGNOFF OPEN means that every miss is on the pending list. It also needs ngspice 45 with d_cosim and Icarus support, Icarus Verilog, xschem, the sky130A PDK under `$PDK_ROOT`, and Python 3 with the packages of `requirements.txt`.

The main job, the pulse-echo bench at tt, builds the netlists and the sequencer and runs the whole channel:

```
make echo
```

The tests of the measurements:

```
make test
```

`make check` runs the tests and the whole sign-off. `.ci/run` installs what it uses, builds from source, runs the tests and signs off every configuration in `signoff/`.

## 4 Files

| Path | Holds |
|---|---|
| xschem/ | leaf schematics and symbols: loirx_sw1, loirx_lshift, loirx_lna, loirx_sw2, loirx_buf |
| spice/loirx_rx.spice | the channel, with estimated wire loads |
| rtl/loirx_seq.sv | the T/R sequencer |
| benches/ | ngspice decks and the PMUT bench model |
| loirx/ | Python measurements and plots |
| tests/ | pytest and its cases |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design failures and plots |
