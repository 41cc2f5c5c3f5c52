==============================
LOIRX receive channel
==============================

1 Description
=============

LOIRX is the receive channel of one pixel of an ultrasonic fingerprint sensor in SKY130. A two-electrode AlN PMUT is driven on its outer electrode by a 32 V pulser and sensed on its inner electrode, so the channel needs no high-voltage T/R switch. During the burst a series switch of 5 V devices (SW1) isolates the inner electrode while its shunt holds the electrode at ground, and a 1.8 V transmission gate (SW2) holds a self-biased inverter LNA at its trip point. After the burst the switches release in a fixed order, the LNA becomes a charge amplifier around a 1 x 1 um MIM capacitor, and a PMOS source follower in its own n-well drives the 1 pF sampling load. A SystemVerilog sequencer, clocked at 19.2 MHz, makes the four-cycle 2.4 MHz burst and the switch timing.

The analog core ``loirx_rx`` is drawn in Magic and occupies 68 x 59 um under the 80 um PMUT. Every analog figure below comes from its extracted netlist, unless the table says otherwise.

.. code-block:: text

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

2 Pins
======

The core has the pins below, all labelled on metal in its top cell.

.. list-table::
   :header-rows: 1
   :widths: 15 15 50 20

   * - Pin
     - Direction
     - Function
     - Layer
   * - vdd
     - supply
     - 1.62 to 1.98 V core rail
     - metal3
   * - vddhv
     - supply
     - 3.0 to 3.6 V rail, SW1 gate drive only
     - metal3
   * - vss
     - supply
     - ground
     - metal3
   * - inner
     - analog
     - PMUT inner electrode
     - metal2
   * - out
     - analog
     - buffered output into the 1 pF sampling load
     - metal2
   * - shunt_on
     - input
     - SW1 shunt on, from the sequencer
     - metal2
   * - series_on
     - input
     - SW1 series switch on, from the sequencer
     - metal2
   * - reset_on
     - input
     - SW2 closed, from the sequencer
     - metal2

The sequencer ``loirx_seq`` has the inputs ``clk`` (19.2 MHz), ``rst_n`` (active low) and ``start``, and drives ``tx`` to the pulser and the three switch controls above.

3 Frame
=======

Idle is the safe state: ``tx`` low, shunt on, series switch off and SW2 closed. A ``start`` pulse begins a frame, and a ``start`` during a frame is ignored. A low ``rst_n`` turns ``tx`` and the series switch off at once, and the rest of the safe state follows the clock: the shunt closes on the third clock edge after ``rst_n`` falls and SW2 on the fifth, so the series switch is open for at least two cycles before the shunt closes. ``rst_n`` must therefore be held low for at least six clock cycles with the clock running, and at power-up the shunt and SW2 are unknown until then. A ``start`` is taken from the fifth clock edge after ``rst_n`` rises, and a ``start`` on an earlier edge is ignored. With the clock stopped, a reset opens the series switch and stops the burst, and the other switches keep their state until the clock runs again. The events below are counted in clock cycles of 52.08 ns from the first rising edge of ``tx``.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Cycle
     - Time
     - Event
   * - 0 to 31
     - 0 to 1.667 us
     - burst of four 2.4 MHz cycles on ``tx``
   * - 28
     - 1.458 us
     - ``tx`` falls for the last time, the burst's last drive edge
   * - 32
     - 1.667 us
     - end of the burst, four full periods after its first edge
   * - 38
     - 1.979 us
     - shunt off, once the PMUT's ring at ``vs`` is below about 0.45 V
   * - 40
     - 2.083 us
     - series switch on
   * - 70
     - 3.646 us
     - SW2 opens, the receive window begins
   * - 76
     - 3.958 us
     - 2.5 us after the last drive edge, where the recovery is printed too
   * - 80
     - 4.167 us
     - recovery check, 2.5 us after the burst's end
   * - 262
     - 13.65 us
     - SW2 closes (after 192 cycles of receive window)
   * - 264, 266
     - 13.75, 13.85 us
     - series switch off, then shunt on

The echo of the specification arrives 5.84 us after the burst starts.

4 Electrical characteristics
============================

The table below gives each row of the specification at its worst corner. All figures come from one run of ``signoff run signoff/loirx.toml --only spec`` (``make datasheet``) on 2026-12-23. The corners are tt (1.80 V, 27 C), sf_cold and fs_cold (1.62 V, -20 C), ss_hot (1.62 V, 85 C) and ff_hot (1.98 V, 85 C), with vddhv from 3.0 to 3.6 V and the resistors and capacitors at their corners. Note that the kit's fs section makes the NMOS slow and the PMOS fast.

.. list-table::
   :header-rows: 1
   :widths: 34 14 12 12 10 18

   * - Row
     - Limit
     - Worst
     - Corner
     - Margin
     - Source
   * - Integrated noise, 1.9 to 2.9 MHz, referred to the PMUT source
     - at most 8 uVrms
     - 6.48 uVrms
     - ss_hot
     - 1.52 uVrms
     - extracted core, ``.noise``
   * - Gain from the PMUT source to out at 2.4 MHz
     - at least 18 dB
     - 19.31 dB
     - ff_hot
     - 1.31 dB
     - extracted core, ``.ac``
   * - LNA gate during the burst, VDD minus the highest gate voltage
     - at least -0.2 V
     - 0.88 V
     - fs_cold
     - 1.08 V
     - transient, schematic by signoff's label (kit output cells), core extracted
   * - LNA gate during the burst, lowest gate voltage
     - at least -0.2 V
     - 0.62 V
     - sf_cold
     - 0.82 V
     - transient, schematic by signoff's label (kit output cells), core extracted
   * - Output 2.5 us after the burst's end (cycle 32) against its mean before the echo: the decaying ring's envelope plus the offset
     - at most 5 mV
     - 3.14 mV
     - ss_hot
     - 1.86 mV
     - transient, schematic by signoff's label (kit output cells), core extracted
   * - The same over six mismatch samples
     - at most 5 mV
     - 2.925 mV
     - tt
     - 2.08 mV
     - transient, schematic by signoff's label (kit output cells), core extracted
   * - Power from both rails
     - at most 0.9 mW
     - 0.854 mW
     - tt
     - 0.046 mW
     - transient, schematic by signoff's label (kit output cells), core extracted
   * - Echo gain, whole channel with its sequencer
     - at least 18 dB
     - 19.29 dB
     - ff_hot
     - 1.29 dB
     - transient, schematic by signoff's label (kit output cells), core extracted
   * - Receive loop phase margin, at the unity crossing or, where the loop gain stays below one, at its peak
     - at least 60 deg
     - 135.9 deg
     - sf_cold
     - 75.9 deg
     - extracted core, ``.ac``
   * - Reset loop phase margin, worse of the burst state and the state before SW2 opens
     - at least 45 deg
     - 57.8 deg
     - ff_hot
     - 12.8 deg
     - extracted core, ``.ac``
   * - Start-up from each rail's own 99% crossing, 10 ns steps in either order, ending in the safe state
     - at most 1000 ns
     - 265.9 ns
     - fs_cold
     - 734 ns
     - transient, schematic by signoff's label (kit output cells), core extracted
   * - Pulse-echo SNR at 67 Pa peak to peak, channel noise only
     - at least 22 dB
     - 27.48 dB
     - ss_hot
     - 5.48 dB
     - model on the extracted core's ``.noise``
   * - Model in-band gain against the transistors
     - at most 1 dB
     - 0.0006 dB
     - ss_hot
     - 1.0 dB
     - model and extracted core
   * - Sequencer testbench, failed checks of 25,357
     - at most 0
     - 0
     - RTL
     -
     - Icarus
   * - Sequencer outputs unknown after six clock edges of reset
     - at most 0
     - 0
     - RTL
     -
     - Icarus
   * - Sequencer routing violations
     - at most 0
     - 0
     - routed
     -
     - OpenROAD
   * - Sequencer setup and hold slack, slow and fast corners, 5% derate
     - at least 0 ns
     - 39.08 and 0.162 ns
     - slow, fast
     -
     - OpenROAD
   * - Noise, stretch
     - at most 5 uVrms
     - 6.48 uVrms
     - ss_hot
     - met at tt and fs_cold only
     - extracted core
   * - Pulse-echo SNR, stretch, held by the own row ``snr_stretch_held``
     - at least 27 dB
     - 27.48 dB
     - ss_hot
     - 0.48 dB, met at every corner
     - model

The transient rows simulate the extracted core with kit ``sky130_fd_sc_hd__buf_2`` cells as the sequencer's output drivers, taken from the kit's SPICE netlist, and the sequencer itself in Icarus through ngspice's d_cosim. The receive noise is a true ``.noise`` figure of the static receive state. The SNR is a model estimate that combines that noise with the echo's transient.

Every row at every corner is in the next table, generated from the values of the same run.

.. include:: results.rst

The core alone is also signed off by ``signoff run signoff/loirx_rx.toml``: zero DRC errors in Magic's full rules and in the kit's KLayout deck, an LVS match of the core with its five leaves, and the three margin rows below at every corner on the extracted core, with the noise row beside them. Magic extracts 168.5 fF of wiring capacitance in the core. The margin rows are the core's own and are not rows of the specification.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Row
     - Limit
     - Worst
     - Corner
     - Bench
   * - Noise with every 5 V device on at zero drain voltage at tnoimod 0
     - at most 7.4 uVrms
     - 6.48 uVrms
     - ss_hot
     - ``noise``
   * - Recovery 2.5 us after the burst's end, envelope plus offset
     - at most 4.5 mV
     - 3.14 mV
     - ss_hot
     - ``echo``
   * - Worst wire or via current against the kit's DC limit at 90 C
     - at most 0.5
     - 0.444
     - ff_hot
     - ``em``

The noise bench finds the 5 V devices that are on with under 5 mV across their channel in a first operating point, gives them and SW2 tnoimod 0, and fails if SW1's series switch, either gate driver or four latch devices of the shifters are not among them. It prints each group's share of the noise power, and each LNA device's thermal and flicker parts apart. The table gives every source at tt and ss_hot, in uV2 at the PMUT source, from the ``noise`` bench of the same run. Thermal is every part of a device's noise but its flicker part.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Source
     - tt (uV2)
     - tt (share)
     - ss_hot (uV2)
     - ss_hot (share)
   * - LNA NMOS, thermal
     - 12.24
     - 49.6%
     - 24.38
     - 58.1%
   * - LNA NMOS, flicker
     - 2.02
     - 8.2%
     - 1.49
     - 3.5%
   * - LNA PMOS, thermal
     - 2.06
     - 8.3%
     - 3.88
     - 9.2%
   * - LNA PMOS, flicker
     - 2.75
     - 11.1%
     - 2.78
     - 6.6%
   * - SW1 series switch and shunt
     - 4.32
     - 17.5%
     - 7.45
     - 17.8%
   * - Gate drivers of SW1 and their latches
     - 0.35
     - 1.4%
     - 0.53
     - 1.3%
   * - Follower and its bias
     - 0.88
     - 3.5%
     - 1.33
     - 3.2%
   * - The rest
     - 0.09
     - 0.3%
     - 0.14
     - 0.3%
   * - Total
     - 24.70 (4.97 uVrms)
     -
     - 41.97 (6.48 uVrms)
     -

The LNA's NMOS is 24.4/0.35 um: at L 0.5 um the SNR at ss_hot was 26.67 dB, 0.33 dB short of the stretch row, and the shorter channel gives more current for the same width (0.854 mW at tt against 0.808) with 30% less NMOS gate area at ``lna_in``, so the noise gain falls and the gm rises by more than the flicker noise grows. The stretch noise row of 5 uVrms (25 uV2) is met at tt and fs_cold and missed at the three other corners, 6.48 uVrms at ss_hot. It is out of reach of this topology within the power row. SW1, the gate drivers, the follower and the rest hold 9.45 uV2 at ss_hot, which leaves 15.5 uV2 for the LNA against its 32.5 uV2, so the LNA would need about twice its gm at ss_hot. The self-biased inverter carries about 0.6 of its tt current at ss_hot, so that gm costs about 1.6 mW at tt against the 0.9 mW row. SW1's share does not fall with its width, because its capacitance raises the noise gain as fast as its resistance falls. Three recorded attempts (``doc/attempts/noise_stretch_1.rst`` to ``_3.rst``) reached 6.22 to 6.26 uVrms at ss_hot within the power row, and 5.86 uVrms at 1.27 mW, with 17.2 dB of gain at ff_hot. A bias that holds the LNA's current over the corners would be needed.

4.1 Supply rejection
--------------------

The self-biased LNA passes its supply to the output. The table gives the white rail noise density over 1.9 to 2.9 MHz that would add 2 uVrms at the source, from the ``psr`` bench of the run of section 4 (``signoff run signoff/loirx.toml --only spec``, 2026-12-23).

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Corner
     - vdd noise for 2 uVrms (nV/rtHz)
     - vddhv noise for 2 uVrms (nV/rtHz)
   * - tt
     - 7.31
     - 18.35
   * - sf_cold
     - 6.80
     - 18.33
   * - fs_cold
     - 7.83
     - 18.31
   * - ss_hot
     - 7.27
     - 18.70
   * - ff_hot
     - 6.58
     - 18.06

The supplies must therefore stay below 4.5 nV/rtHz on vdd and 15 nV/rtHz on vddhv across 1.9 to 2.9 MHz, which keeps each rail's share under 2 uVrms at the source at every corner. Both limits are the project's own rows (``rail_noise_vdd``, ``rail_noise_vddhv``), so a change that passes more of a rail fails sign-off before this page is wrong.

4.2 Output range
----------------

The PMOS follower's output sits above its gate, so the swing left at ``out`` is its distance to vdd after SW2's pedestal. The ``range`` bench holds the channel in the receive state after a reset pulse and drives echoes from 67 Pa to 50 kPa peak to peak, fitting each echo's gain as the echo bench does. It leaves out the PMUT ring that the series switch's step adds in a real frame, which raises ``out`` by about 15 mV more (1.306 V at sf_cold in the echo bench).

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - Headroom to vdd (V)
     - Small-signal echo gain (dB)
     - Echo at 1 dB compression (Pa, peak to peak)
     - Above the 67 Pa echo (dB)
   * - tt
     - 0.579
     - 20.48
     - 16,670
     - 47.9
   * - sf_cold
     - 0.321
     - 21.05
     - 11,870
     - 45.0
   * - fs_cold
     - 0.498
     - 20.56
     - 16,160
     - 47.6
   * - ss_hot
     - 0.486
     - 20.52
     - 14,630
     - 46.8
   * - ff_hot
     - 0.853
     - 18.98
     - 16,960
     - 48.1

At sf_cold the follower's headroom sets the compression point. Over the six mismatch samples of the echo bench at tt, the output's DC level before the echo spans 1.2154 to 1.2204 V (5.0 mV), against the 0.60 V of headroom there, so mismatch takes about 1% of the range. The own row ``echo_range`` holds the compression point at least 20 dB above the specification's echo (670 Pa).

4.3 Pulse-echo SNR
------------------

The SNR row combines the transistor channel's ``.noise`` output spectrum at ``out``, passed through a sixth-order Butterworth band-pass of 1.9 to 2.9 MHz, with the model's echo of 67 Pa peak to peak at ``out``. The model's own noise gives the SNR beside it as a check, 0.09 to 0.15 dB higher. The PMUT's own thermal noise is the medium's pressure noise, sqrt(4kTZ/S) with Z = 1.35 MRayl and S one third of 80 x 80 um2, taken at the corner's temperature, white in pressure and shaped by the PMUT's resonance (2.4 MHz, Q 2.2). At ``vs`` it is 20.7 nV/rtHz at resonance at 27 C and 22.6 nV/rtHz at 85 C, falling to 13 to 14 nV/rtHz at 2.9 MHz. It is added in power after the channel's transfer, and it is larger than the channel's own noise.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - SNR on ``.noise`` (dB)
     - SNR on the model's noise (dB)
     - SNR with the PMUT's thermal noise (dB)
     - Source-referred noise (uVrms)
   * - tt
     - 29.78
     - 29.91
     - 18.06
     - 4.96
   * - sf_cold
     - 29.64
     - 29.74
     - 18.73
     - 5.04
   * - fs_cold
     - 30.62
     - 30.72
     - 18.81
     - 4.51
   * - ss_hot
     - 27.48
     - 27.58
     - 17.17
     - 6.47
   * - ff_hot
     - 29.01
     - 29.16
     - 17.29
     - 5.43

5 Typical curves
================

The gain from the PMUT source to out is flat across the band at every corner. The plot is made from the transistor channel of the model bench.

.. image:: gain.png

The noise density referred to the PMUT source is shown next, from the same bench's ``.noise`` run of the receive state. The LNA's gate noise, multiplied by the noise gain (C_INNER + Cp + Cf) / C_INNER, dominates it.

.. image:: noise.png

The pulse-echo frame at tt, with the frame's events marked, comes from the echo bench. The output settles within a few millivolts of its receive level before the echo arrives.

.. image:: echo_tt.png

What remains at ``out`` after SW2 opens is the PMUT's own ring, passed at the channel's gain, and it decays with a time constant of 292 ns at every corner, at the PMUT's damped frequency of 2.35 MHz. The recovery figure is therefore the envelope of a decaying ring, fitted over one period centred on the check with its decay and its frequency free, plus the offset of the fit's level from the mean before the echo, each printed on its own. The row judges it 2.5 us after the burst's end at cycle 32, four full periods after the first edge: 2.68 to 3.14 mV, of which the envelope is 2.11 to 2.69 mV and the offset -0.39 to -0.59 mV. Taken 2.5 us after the last drive edge at cycle 28 the same figure is 4.95 to 5.94 mV, and taken 0.2 us before the check 4.82 to 5.79 mV, both over 5 mV at four corners, so the margin in time is about 0.17 us at sf_cold. The plot shows the envelope plus the offset against the time after the burst's end at every corner, from the echo runs of the same sign-off, with the 5 mV line and both checks.

.. image:: recovery.png

The model predicts the SNR against the echo's pressure and against parasitic capacitance added at the LNA input, at ss_hot, the corner of lowest SNR. With the PMUT's own thermal noise (the medium's pressure noise through the PMUT, 20.7 nV/rtHz at ``vs`` at resonance at 27 C and 22.6 nV/rtHz at 85 C) the SNR at 67 Pa falls from 27.5 to 17.2 dB, since that noise is larger than the channel's.

.. image:: snr.png

.. include:: snr.rst

6 Layout
========

The core is placed and wired by one Magic script from five leaves, each drawn by its own script from the kit's device generators. The level-shifter twins sit at the bottom left on three metal3 supply rails, each with its 5 V output driver above its latch, SW1 with its 6/4 um shunt above them, the LNA in the middle with SW2 over its input side, and the follower with its bias resistor on the right. The ``lna_in`` wire runs 2 um from SW1 to the LNA and leaves on the LNA's input side only, away from every ``lna_out`` wire. SW1's shunt has its source on a pin of its own, which the core joins to vss at SW1's pins: in a single channel vss is also the PMUT's common electrode, so the echo and burst currents that the shunt carries close under the core, and no other channel shares that ground. The column returns the same pin to the PMUTs' common line instead (section 7). The 1 x 1 um MIM is drawn as its own box, below the generator's 2 um.

The table below gives every path that the ``em`` bench checks, with its current at ff_hot's operating point from ``signoff run signoff/loirx_rx.toml`` on 2026-12-23. Each ratio is the current over the kit's average DC limit at 90 C (metal1 and metal2 2.8 mA/um, metal3 and metal4 6.8 mA/um, via1 0.29 mA, via2 and via3 0.48 mA a cut) times the width or cut count that the layout scripts draw. A path that runs beside another is given the whole branch current, since the extraction holds no wire resistance.

.. list-table::
   :header-rows: 1
   :widths: 34 12 18 18 18

   * - Path
     - Layer
     - Width or cuts
     - Current (mA)
     - Ratio
   * - LNA nfet out columns
     - met1
     - 0.36 um
     - 0.3880
     - 0.385
   * - LNA nfet vss column
     - met1
     - 0.36 um
     - 0.3880
     - 0.385
   * - LNA pfet out columns
     - met1
     - 0.36 um
     - 0.3880
     - 0.385
   * - LNA pfet vdd column
     - met1
     - 0.36 um
     - 0.3880
     - 0.385
   * - LNA out via1 arrays
     - via1
     - 4 cuts
     - 0.3880
     - 0.335
   * - LNA out straps
     - met2
     - 0.8 um
     - 0.7761
     - 0.346
   * - LNA out bus
     - met2
     - 0.8 um
     - 0.7761
     - 0.346
   * - LNA vdd and vss rails
     - met2
     - 1 um
     - 0.7761
     - 0.277
   * - LNA vss run
     - met2
     - 0.8 um
     - 0.7761
     - 0.346
   * - LNA vss via2
     - via2
     - 4 cuts
     - 0.7761
     - 0.404
   * - LNA vdd via2
     - via2
     - 4 cuts
     - 0.7761
     - 0.404
   * - LNA vdd run
     - met3
     - 0.8 um
     - 0.7761
     - 0.143
   * - LNA vdd via3
     - via3
     - 4 cuts
     - 0.7761
     - 0.404
   * - Buffer vss via2
     - via2
     - 1 cut
     - 0.0761
     - 0.159
   * - Buffer vdd via2
     - via2
     - 1 cut
     - 0.0761
     - 0.159
   * - Buffer vdd run
     - met3
     - 0.3 um
     - 0.0761
     - 0.037
   * - Buffer vdd via3
     - via3
     - 1 cut
     - 0.0761
     - 0.159
   * - Shifter supply runs
     - met2
     - 0.3 um
     - 0.0001
     - 0.000
   * - Shifter supply via2
     - via2
     - 1 cut
     - 0.0001
     - 0.000
   * - SW1 ground run
     - met2
     - 0.8 um
     - 0.8523
     - 0.380
   * - SW1 ground via2
     - via2
     - 4 cuts
     - 0.8523
     - 0.444
   * - vdd rail
     - met3
     - 1 um
     - 0.8523
     - 0.125
   * - vddhv rail
     - met3
     - 1 um
     - 0.0000
     - 0.000
   * - vss rail and strap
     - met3
     - 1 um
     - 0.8523
     - 0.125
   * - vdd and vss top straps
     - met4
     - 1.2 um
     - 0.8523
     - 0.104
   * - vdd drop
     - met3
     - 0.8 um
     - 0.8523
     - 0.157
   * - vdd drop via3
     - via3
     - 4 cuts
     - 0.8523
     - 0.444
   * - vss drop
     - met3
     - 0.8 um
     - 0.8523
     - 0.157
   * - vss drop via3
     - via3
     - 4 cuts
     - 0.8523
     - 0.444
   * - Power gate straps
     - met2
     - 2 um
     - 0.7761
     - 0.139
   * - Power gate via1, one column
     - via1
     - 6 cuts
     - 0.0388
     - 0.022

The worst paths are the four-cut via2 of SW1's ground drop and the four-cut via3 drops of both rails, at 0.444 of the limit. The buffer's and the shifters' supply vias are single cuts, since they carry 76 uA and under 1 uA.

.. image:: loirx_rx.png

The pixel tile reuses the core's leaves in their places, with the power gate above the LNA, the select beside the LNA's output and the gating logic below SW2's side. A metal4 channel on the left carries vss, vddhv, vdd, the three frame lines and eight ``row_sel`` tracks from edge to edge, and each tile's ``row_sel`` stub crosses all eight, tapped by one via that the column script places on track k for pixel k, so every tile is drawn alike. ``col`` runs alone on metal4 at the right edge, at least 6 um from every other line, and carries about 73 fF in the extracted column at the 80 um pitch, 59 fF of it to vss. Magic extracts 525 fF of wiring capacitance in the tile and 4,331 fF in the column.

.. image:: loirx_px.png

.. image:: loirx_col.png

The core and the column each have a LEF view (``lef/loirx_rx.lef``, 68.2 x 59.3 um with its origin 0.6 um inside, since the metal3 rails reach past the left edge, and ``lef/loirx_col.lef``, 56.9 x 674 um), which sign-off holds equal to the views that ``make all`` builds from the layout, and a Verilog stub with its ports (``verilog/loirx_rx.v``, ``verilog/loirx_col.v``). The LEF blocks metal1 to metal5 over the whole block, so the keep-out is the block's outline on every routing layer. The only openings are each pin's own rectangle, run on to the block's edge, and the layers just above and below a pin where the block has no metal of its own. One femtofarad from a 1.8 V line onto ``lna_in`` would put about 75 mV on ``lna_out``, so nothing of the integrator's may cross the block on any layer.

Supply pins carry USE POWER or USE GROUND and lie at the block's edge, those of the column at its foot alone, so that the ground cannot be fed at the far end, where every shunt's current would cross the LNAs' ground. ``inner`` (INOUT) and ``out`` (OUTPUT) are analog pins, and the frame inputs are signal inputs. ``make test`` reads both LEF views with ``loirx/lef.py`` and fails where a layer over any ``lna_in`` is open, a pin has the wrong use or direction, a supply pin's via cuts cannot carry its current at ff_hot at half the kit's limit, or a column supply pin lies more than 10 um from the foot; a planted view with metal4 open over ``lna_in`` and one with vss at the far end are among its cases. The table gives each supply pin with its current at ff_hot, the core's from ``signoff sim signoff/loirx_rx.toml em --corner ff_hot`` and the column's from a copy of the ``col_power`` deck with 0 V meters in vss and ``pcom``, run at ff_hot with pixel 0 selected. A via2 or via3 cut carries 0.24 mA at half the limit and a via4 cut 1.245 mA.

.. list-table::
   :header-rows: 1
   :widths: 12 12 12 18 22 24

   * - Block
     - Pin
     - Layer
     - Size (um)
     - Cuts that fit
     - Current at ff_hot
   * - core
     - vdd
     - metal3
     - 1.9 x 1.0
     - 8 via2 or via3
     - 0.793 mA
   * - core
     - vddhv
     - metal3
     - 1.9 x 1.0
     - 8 via2 or via3
     - 1.1 nA
   * - core
     - vss
     - metal3
     - 1.9 x 1.0
     - 8 via2 or via3
     - 0.793 mA
   * - column
     - vdd
     - metal4
     - 1.2 x 2.0
     - 15 via3, 1 via4
     - 0.768 mA
   * - column
     - vddhv
     - metal4
     - 0.8 x 2.0
     - 10 via3
     - 8.8 nA
   * - column
     - vss
     - metal4
     - 1.2 x 1.4
     - 9 via3, 1 via4
     - 0.768 mA
   * - column
     - pcom
     - metal5
     - 17.2 x 2.0
     - 10 via4
     - 1.2 nA mean

The mean current in ``pcom`` is leakage. Each burst edge adds about 1.4 mA a pixel of displacement current through C_OUTER for a few nanoseconds, which the pulser's return carries along ``pcom`` to the foot.

7 Column
========

The column ``loirx_col`` puts eight pixels on one column line ``col``, read by one ``loirx_buf`` follower at its foot into the 1 pF sampling load. A pixel ``loirx_px`` is the channel without its follower, with three more leaves: a pfet_01v8_hvt power gate of 400/0.15 um between vdd and its LNA (``loirx_pgate``), a transmission gate of 1.2/0.15 and 2.4/0.15 um from ``lna_out`` to ``col`` (``loirx_sel``), and the gating of the frame by the pixel's row select (``loirx_pctl``). Only the selected pixel's LNA draws current. A pixel that is not selected has its shunt on, its series switch off, SW2 closed, its LNA unpowered and its select open, whatever the frame signals do. The column is drawn. Its tile is 56.9 um wide and placed at the PMUT's pitch of 80 um, so that the rails and ``col`` have the length that an array gives them, and the column of eight tiles with the follower at its foot is 57 x 674 um. Every row below simulates the extracted column.

Every pixel's SW1 shunt returns to ``pcom``, the PMUTs' common electrode, and not to vss. ``pcom`` is a 17.2 um metal5 plate over each tile's tracks, shifters and SW1, where the PMUT's common contact lands, and it runs down the column to its own pin at the foot, where it joins vss and the pulser's ground outside the column. A pixel's echo current leaves its PMUT through C_INNER and comes back through the shunt into its own PMUT's common electrode, so that loop closes inside the tile and no echo or burst current flows in an LNA's ground. The outer electrodes' currents through C_OUTER, the echo's through the pulser's 200 ohm and the burst's displacement current, still return along ``pcom`` to the foot, so ``pcom`` is 0.135 ohm a tile.

.. code-block:: text

     row_sel[k] --[loirx_pctl]-- shunt, series, reset, sleep, select of pixel k
     pixel k:  inner_k -[SW1]- lna_in -[LNA, power gate]- lna_out -[select]-+
                                                                            col --[loirx_buf]-- out -- 1 pF
     pixel k's PMUT common and SW1 shunt source -- pcom -- foot, joined to vss and the pulser's ground
     loirx_col_seq: clk rst_n start row[2:0] -> tx shunt_on series_on reset_on row_sel[7:0]

The column has the pins below. The frame signals are shared by every pixel, and ``row_sel`` is one-hot.

.. list-table::
   :header-rows: 1
   :widths: 25 15 60

   * - Pin
     - Direction
     - Function
   * - vdd, vddhv, vss
     - supply
     - as the channel's, at the foot
   * - pcom
     - supply
     - the PMUTs' common electrode, at the foot, joined to vss and the pulser's ground there alone
   * - inner0 to inner7
     - analog
     - the PMUTs' inner electrodes, pixel 0 at the far end of ``col``
   * - out
     - analog
     - buffered output into the 1 pF sampling load
   * - row_sel0 to row_sel7
     - input
     - pixel selected, 1.8 V, one-hot
   * - shunt_on, series_on, reset_on
     - input
     - the frame's switch controls, shared

The column sequencer ``loirx_col_seq`` samples a 3-bit row address ``row`` with an accepted ``start`` and raises that row's select at once. After a wake interval of 16 cycles (833 ns), in which the selected LNA powers up with SW2 closed, the burst begins, and every later event falls on the cycle of the channel's frame in section 3. The select falls one cycle after the shunt closes at the frame's end, so it changes only while the frame signals are in the safe state. A ``start`` during a frame and its address are ignored. Reset takes the order of section 3, and releases the row on the sixth clock edge after ``rst_n`` falls, with every frame signal already safe. As in section 3, a ``start`` is taken from the fifth clock edge after ``rst_n`` rises, and a ``start`` on an earlier edge is ignored with its address.

The table gives the column's rows, the project's own, from ``signoff run signoff/loirx_col.toml --only spec`` on 2026-12-23 on the extracted column, with the selected pixel at the far end of ``col``. The pulse-echo and reset rows hold the kit's output cells from SPICE, so signoff labels them schematic although the column in them is extracted.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Row
     - Limit
     - Worst
     - Corner
     - Bench
   * - Far pixel's noise, 1.9 to 2.9 MHz, referred to its PMUT source
     - at most 8 uVrms
     - 6.57 uVrms
     - ss_hot
     - ``col_noise``
   * - Far pixel's gain at 2.4 MHz
     - at least 18 dB
     - 19.32 dB
     - ff_hot
     - ``col_ac``
   * - Far pixel's gain over six mismatch samples
     - at least 18 dB
     - 20.706 to 20.736 dB
     - tt
     - ``col_ac``
   * - Far pixel's echo gain, whole column with its sequencer
     - at least 18 dB
     - 19.29 dB
     - ff_hot
     - ``col_echo``
   * - Recovery 2.5 us after the burst's end, envelope plus offset
     - at most 5 mV
     - 3.14 mV
     - ss_hot
     - ``col_echo``
   * - LNA gate during the burst, VDD minus the highest and the lowest
     - at least -0.2 V
     - 0.88 and 0.62 V
     - fs_cold, sf_cold
     - ``col_echo``
   * - Reset loop's phase margin with ``col``, worse of both states
     - at least 45 deg
     - 64.3 deg
     - sf_cold
     - ``col_loop``
   * - Select pole with ``col``
     - at least 20 MHz
     - 42.6 MHz
     - fs_cold
     - ``col_ac``
   * - Select pole over six mismatch samples
     - at least 20 MHz
     - 422 to 498 MHz
     - tt
     - ``col_ac``
   * - Isolation from the seven other pixels' sources, rails' resistance in place
     - at least 60 dB, own budget 80 dB
     - 98.3 dB
     - fs_cold
     - ``col_isolation``
   * - Isolation with ``pcom`` less that with each tile's shunt and PMUT on its vss (own row)
     - at least 0 dB
     - -24.6 dB, pending
     - sf_cold
     - ``col_isolation``
   * - Power, one pixel selected
     - at most 0.9 mW
     - 0.847 mW
     - tt
     - ``col_power``
   * - Standby power of one tile, both rails
     - at most 1 uW
     - 0.503 uW
     - ff_hot
     - ``col_standby``
   * - Second frame's gain less the first's, pixel 3 after pixel 0
     - within 0.2 dB
     - 0.0000 dB
     - tt
     - ``col_frames``
   * - Second frame's recovery
     - at most 5 mV
     - 2.92 mV
     - tt
     - ``col_frames``
   * - Reset in the receive window: time with the shunt and series switch both on, steps out of order
     - 0 ns, 0
     - 0 ns, 0
     - tt
     - ``col_reset``
   * - Reset in the receive window: ``shu_g`` below vddhv, ``ser_g``, ``lna_out`` less ``lna_in`` at the end
     - at most 50, 50 and 5 mV
     - under 0.01 mV each
     - tt
     - ``col_reset``
   * - Column sequencer testbench, reset test and flow
     - 0 failures, 0 unknowns, 0 violations
     - 0 of 78,082 checks, 0, 0, with 38.8 ns setup and 0.153 ns hold slack
     - slow, fast
     - Icarus, OpenROAD

Every row at every corner is in the next table, generated from the values of the same run.

.. include:: col_results.rst

The selected LNA reaches its trip point within 10 mV in 2.7 to 6.1 ns after its select rises on the extracted column, so the 16-cycle wake leaves about 827 ns of margin at every corner. The pulse-echo transient of the eight pixels with their PMUT models and the sequencer takes 130 to 151 s of CPU time on one thread on the extracted column.

The isolation is a small-signal transfer at 2.4 MHz, so its bench is an ac run of two extracted columns in the receive state: the selected pixel's gain from its own source, then the output from the seven other sources together and in phase. The extraction holds no resistance, so the bench splits each of vdd, vss, vddhv and ``pcom`` into one node a tile by the pixel that each device serves, and joins the tiles by the rail's resistance, its sheet resistance (47 mohm a square on metal4, 29 on metal5) times the 80 um between tile centres over the width that the layout scripts draw: 3.13 ohm a tile for vdd and vss (1.2 um of metal4), 4.70 ohm for vddhv (0.8 um) and 0.135 ohm for ``pcom``. Each PMUT is referenced to its own tile's ``pcom``, its outer electrode carries an echo of its own behind C_OUTER, equal and opposite to the inner's, since the bench model gives it none, and the pulser's 200 ohm returns at the foot. The far tile's ``pcom`` then moves by -98.4 dB of one neighbour's source, and that move is in series with the selected PMUT's own source, so the isolation is 98.3 to 98.4 dB at every corner. The same run gives the selected pixel's DC drop on its rails, 10.0 mV on vdd and on vss at tt and 18.0 mV at ff_hot, which moves only its trip point.

The second column of the bench ties each tile's shunt and PMUT to its own vss. Its far tile's vss moves by -71.2 dB of one neighbour's source, 27 dB more than ``pcom``, but the selected LNA and its PMUT move with it, and the LNA rejects that shared move by 26 to 52 dB, most at sf_cold, so that case reads 101.5 to 123.0 dB at four corners, better than ``pcom``, and 97.6 dB at fs_cold, 0.7 dB worse. The own row that asks the common return to read better at every corner is therefore pending. What ``pcom`` removes at every corner is the echo and burst current in the LNAs' ground: with ``pcom`` the far LNA's vss moves by -122.9 to -128.9 dB of one neighbour's source, against -71.2 dB with the shunts on vss, and the burst's 1.4 mA a pixel on each edge stays off every LNA's vss as well.

The column model's rail term takes the outer electrode's echo current, a volt behind C_OUTER into the pulser's 200 ohm (3.26 uA per volt of source), and sums the neighbours' currents over the ``pcom`` resistance that each shares with the far pixel: the far pixel's ``pcom`` rises by r I N(N-1)/2 for N pixels and r ohm a tile. With the drawn 0.135 ohm a tile it gives 98.2 dB at eight pixels, within 0.2 dB of the bench, and 48.9 dB at 128. At 128 pixels the figure depends on the PMUT array's own common plate, which the integrator provides, so the integration rule is that the resistance from any tile's ``pcom`` to the foot, the array's common plate in parallel with the column's ``pcom``, is at most 37.8 mohm a tile for 60 dB at 128 pixels. The table, generated by ``make datasheet`` from the layout scripts' widths, gives the isolation against the column's length. Its last column is the fault that R38 of the design review found, the shunts on vss with the PMUTs' common returned at the foot.

.. include:: col_isolation.rst

The model takes the column from the ``col_ac`` bench at ss_hot on the extracted column: the select's 6.89 kohm, read from a 10 nA test current, and the 164 MHz pole that it makes with ``col`` give 141 fF for the eight pixels, 17.6 fF each at the 80 um pitch. The selected pixel's SNR at 67 Pa stays at 27.4 dB up to 128 pixels, about 0.1 dB under the single channel's from the select's own noise, while the gain falls by 0.24 dB at 128 pixels. The model leaves out the load that the column puts on the LNA's output through the select.

.. image:: column.png

.. include:: column.rst

8 Sequencer
===========

The sequencer's self-checking testbench runs ten frames against a reference model of the frame table, with reset, back-to-back frames, ``start`` held high, ``start`` during a frame, and resets in the burst, in the receive window, as SW2 closes, from the unknown state at power-up and with the clock stopped, each checked against the reset's order. It makes 25,357 checks with no failure. The reset test finds no unknown output after ``rst_n`` has been low for six clock edges. The kit's stock OpenROAD flow on sky130hd routes it with no violation, with 39.08 ns of setup slack and 0.162 ns of hold slack over the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) corners with a 5% derate.

9 Runs made and not made
========================

The list below says which runs stand behind this datasheet.

- Run by CI on every landing, whose own figures are in its log and not on this page: every row above at every corner of the specification on the extracted core, the supply, range and rail rows, every row of the column on its extracted layout with its sequencer's benches and flow, the column's DRC and LVS, its planted two-rows, early-shunt and row-select faults, the six mismatch samples of the recovery row at tt and of the column's gain and select pole at tt, the core's DRC and LVS, the core's three margin rows at every corner, the sequencer's testbench, reset test and flow, and four planted faults in five entries, each caught (a 2 x 2 um MIM by the gain row, exchanged level-shifter outputs by the echo row and by the start-up row's safe-state check, exchanged SW1 gates in the core's wiring by the core's LVS, and overlapping shunt and series switches by the sequencer's testbench).
- Made once outside CI, after the LNA's NMOS went to L 0.35 um: each block's bench at seven crossings of the corner ranges, ff at -20 C and 1.98 V among them (``make crossings``, ``doc/crossings.rst``), and the column's ``col_ac``, ``col_loop`` and ``col_noise`` benches on the extracted column at the same crossings (``doc/col_crossings.rst``). Every row holds there but power, which the specification bounds at tt alone. The lowest gain is 18.81 dB in the echo bench, at ff, 85 C with res and cap high, the highest noise 6.43 uVrms and the largest recovery 3.34 mV at ss, 85 C with res and cap low, and the smallest reset loop margin 54.2 degrees at sf, -20 C with res and cap low (56.9 degrees at ff, -20 C, 1.98 V). On the column, the lowest gain is 18.84 dB at ff, 85 C with res and cap high, the highest noise 6.51 uVrms at ss, 85 C with res and cap low, the smallest reset loop margin 62.2 degrees at sf, -20 C with res and cap low, and the lowest select pole 117 MHz at ss, -20 C.
- Not made: mismatch beyond the six samples at tt, mismatch at the other corners, extraction with wire resistance (the column's isolation bench places the rails' resistance by hand, and no other bench has it), periodic noise (ngspice has none, and the receive state is static), the PMUT's thermal noise in the signed SNR row (it is in the plots above), antenna checks of the core, and periodic supply rejection (the ``psr`` bench is small-signal).

10 Limitations
==============

The noise row keeps 1.52 uVrms of margin at ss_hot, where the self-biased LNA runs at its lowest current, and the stretch row of 5 uVrms is out of reach of this topology there (section 4). The model's own integrated noise reads 0.09 to 0.15 dB below the transistor channel's, and the model bench gives only SW1 and SW2 tnoimod 0, not the shifters' devices, so the signed SNR is taken on the transistors' ``.noise``. The recovery figure is mostly the PMUT's ring at the check, so it scales with the channel's gain and with the PMUT's coupling, which the bench model takes at the upper end of AlN PMUTs, and it doubles for every 0.2 us that the check comes earlier. The inner electrode floats down to -0.58 V at fs_cold for the 104 ns between the shunt's release and the series switch closing, which forward-biases SW1's drain junctions by up to 0.58 V at -20 C.

The column's select is sized in a window: 2.27 kohm at sf_cold keeps the reset loop's margin, and 39.7 kohm at fs_cold still puts its pole with ``col`` at 42.6 MHz (extracted column at the 80 um pitch). At fs_cold that resistance gives the select 13.6% of the column's noise power (3.2 uV2 at the source with the power gate, against 2 uV2 budgeted for the two together at ss_hot, where they give 0.91 uV2), within a total of 4.87 uVrms there. The standby figure is one tile's own supply current by rail, read through 0 V meters between that tile and the split rails in one transient: 499 nW from vdd and 4.0 nW from vddhv at ff_hot, nearly all of it leakage of the gating logic and the shifters rather than of the power gate. The column's ``pcom`` and the integrator's array plate must meet the rule of section 7 for the isolation to hold at 128 pixels, and the column benches other than ``col_isolation`` hold no rail resistance.
