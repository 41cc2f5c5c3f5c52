=======================
LOIRX design failures
=======================

Each failure met while designing the channel is kept here with its cause and fix. Figures are from one bench at one corner, on the leaf schematics or, where the entry says so, on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Failure
     - Cause
     - Fix
   * - Recovery 6.67 mV at ff_hot against 5 mV
     - The off SW1 shunt (4/0.5 um nfet_g5v0d10v5) leaked 136 pA at 85 C with its drain on the inner electrode at the 1.0 V trip point, which drifted the floating input.
     - Shunt made 6/1 um in two fingers. It leaks 29 pA per 4 um at L = 1 um, has 980 ohm at ss_hot, and the shared middle drain halves its junction on the electrode. Recovery is now 1.88 mV at ff_hot.
   * - Burst at 4.8 MHz, frame events early, echo gain 7.7 dB
     - The d_cosim input bridge had two thresholds, so a rising clock passed through an unknown level and Verilog saw two posedges.
     - One threshold at vdd/2 on the input bridge.
   * - LNA at 362 uA at tt, under the 370 uA floor
     - The first cut kept the review's 11/27.5 um sizing.
     - Both devices widened by 11%, to 12.2/30.6 um, for 402 uA.
   * - A of 21.8 at ff_hot with a 0.5 um PMOS
     - The PMOS output conductance dominates at ff_hot.
     - Both devices kept at L = 0.55 um.
   * - No noise gain from a 14/0.65 um NMOS
     - Its 15 fF of extra gate raised the noise gain as much as its lower flicker noise saved (3.89 nV/rtHz at ss_hot).
     - Kept at 12.2/0.55 um.
   * - SW2 pedestal 34.6 mV at sf_cold
     - The 1 um NMOS channel charge at the 0.70 V trip point, with the slow PMOS nearly off and unable to cancel it.
     - NMOS shortened to L = 0.5 um. The pedestal in the SW2 bench is now 21 mV at sf_cold.
   * - SW2 on resistance 1.25 Mohm at fs_cold
     - Both standard-threshold 0.42 um devices sat below threshold at the 0.85 V trip point at -20 C.
     - PMOS changed to pfet_01v8_lvt, 48 kohm at fs_cold.
   * - Follower gain -1.34 dB at ss_hot
     - The follower's own output conductance cost more than its body effect.
     - Follower widened to 30/0.5 um. nfet_03v3_nvt lengths above 0.5 um and nfet_05v0_nvt were worse (-1.5 to -1.65 dB).
   * - Buffer bias at 168 uA at tt
     - The first 20 um res_high_po was only 23 kohm.
     - Resistor lengthened to 170 um (about 190 kohm), 4.9 uA of bias.
   * - BSIM4 fatal error (Pclm negative) in the sink mirror
     - 1 um fingers at L = 4 um lie outside the model's range.
     - 2 um fingers at L = 8 um.
   * - No deck that instantiated the PMUT model parsed
     - Its ``.param`` lines used ``pi``, which ngspice's parameters do not know.
     - The number is written out as ``two_pi``.
   * - A PMUT port that could not look like a resonator with a coupling of either sign, found by hand analysis before the model was run
     - ``vs`` followed the membrane's velocity, so the inner electrode's reciprocal term added a conductance, not a capacitance.
     - ``vs`` follows the displacement scaled by 1/Q, and the inner term is negative, so the port's capacitance rises by 4.7% below resonance.
   * - Bias check printed nothing after the AC run
     - ngspice keeps vectors in the plot of the analysis that made them, and the second operating point starts a new plot.
     - Values that later analyses need are carried in control variables.
   * - Core failed DRC and LVS in every leaf after a second build
     - The first core script saved every cell in memory, and the leaves' generated device cells were written back changed, so the next build read broken devices.
     - The core script saves its own cell alone, and ``make layout`` builds every leaf and the core from an empty folder.
   * - HV n-well spacing 1.95 um between the twin level shifters (nwell.8, 2 um)
     - The mirrored twins put their 5 V n-wells face to face across the gap.
     - Gap widened to 2.2 um, with SW1's ground drop in it.
   * - Echo gain 17.99 dB at ff_hot on the extracted core, 18.73 dB on the schematic
     - The drawn LNA had 2.12 fF of wiring from ``in`` to ``out`` beside the MIM, most of it gate poly against the drain contacts, local interconnect and metal1 of the generated devices.
     - Drain metal1 cut back to the strap ends and the MIM plate shrunk and moved away from the ``in`` stack, 1.69 fF. The echo gain at ff_hot is 18.12 dB.
   * - Switch noise model lost on the extracted core
     - The noise bench gave SW1 and SW2 tnoimod 0 by instance name, and the extracted core numbers its devices afresh.
     - The noise bench is run by a command that finds every transistor with its drain or source on ``inner`` or ``lna_in`` in the netlist and alters those.
   * - Gain 17.76 and 17.77 dB at two corner crossings on the extracted core (fs, 85 C, 1.62 V, and ff with res and cap high)
     - The native follower lost 1.05 to 1.22 dB, about 0.2 dB of it body effect and the rest its own output conductance, on top of the LNA's 1.69 fF of drawn input-to-output coupling.
     - Follower replaced by a pfet_01v8_lvt in its own n-well tied to out, fed by a PMOS source, 0.34 to 0.37 dB of loss. The lowest crossing is now 18.49 dB.
   * - Reset loop margin 45.4 degrees at sf_cold with a 100/0.5 um PMOS follower
     - Above the 1 pF load's pole the follower's output no longer follows, so its whole gate capacitance loads ``lna_out`` near the reset loop's 200 MHz crossover.
     - Follower narrowed to 50/0.5 um (ten 5 um fingers), 56.2 degrees at sf_cold, with its gain unchanged and 0.14 V of headroom left to its source at sf_cold.
   * - Model's LNA noise 18.7 nV/rtHz at tt, five times the block bench's 3.5
     - The model bench held ``lna_in`` on an E source that copied the reference channel's ``lna_out``, so every hold carried that channel's noise.
     - The trip point is found in a first operating point and then moved to a plain DC source, as the ac bench does. The model's noise is now 0.25 to 0.39 dB below the transistors'.
   * - Model gain 30.9 dB against the channel's 19.9 dB at tt
     - The gain equation took A as a positive magnitude, while the bench measures the inverting LNA's A near -32.
     - The equation is written for the signed A, A C_INNER / (C_sum - A Cf). The model's gain now agrees within 0.0003 dB at every corner.
   * - Recovery 0.02 to 2.36 mV over the corners while the output still rang with 2 to 3.7 mV at the check
     - The row read ``out`` at one instant, a whole number of ring periods after the burst end, and the bench PMUT rings at the burst frequency, so the instant fell near a zero crossing of the ring.
     - The recovery is the offset from the reference mean plus the 2.4 MHz amplitude, both fitted over one period centred on the check (worst phase). On the drawn core as it was, this read 5.09 mV at ff_hot (3.18 mV of offset).
   * - Floating input drifting 1.7 mV/us at ``out`` at ff_hot, offset 3.2 mV at the check
     - 39 pA of the 44 pA that leaves the floating input at 85 C was the subthreshold current of the off 6/1 um shunt, with its drain at the 0.81 V trip point. The junctions and gmin on the node make up the rest.
     - Shunt lengthened to 6/4 um in two fingers, 0.7 pA. On the extracted core the offset at ff_hot is 1.06 mV and the worst-phase recovery 3.00 mV.
   * - ``ser_g`` noise 7.3% of the channel's noise power at ss_hot, once the shifter's pull-up had tnoimod 0
     - The 1/1 um latch pull-up held SW1's series gate high in the receive state, and its channel noise reached the input through the switch's gate capacitance.
     - A 5 V output driver (4/0.5 over 2/0.5 um) after the latch holds the gate with an eighth of the resistance. The gate drivers give 1.04% of the noise at ss_hot on the extracted core.
   * - Power 0.95 mW at tt with the LNA resized to an NMOS twice as wide and a PMOS 0.7 times as wide at L 0.5 um
     - The wider PMOS raised the self-biased current with the NMOS, past the 0.9 mW row.
     - PMOS 16 um (two thirds of the 24.4 um NMOS), from a schematic sweep of seven sizes: 0.81 mW at tt, 7.11 uVrms at ss_hot and 18.99 dB at ff_hot on the extracted core.
   * - Start-up row met with the level shifters' outputs exchanged
     - The start-up bench took each node's settling time against its own final value and never checked the state it settled in, so a channel that powered up with the PMUT on the LNA passed.
     - The bench fails unless ``shu_g`` ends within 50 mV of vddhv, ``ser_g`` within 50 mV of 0 V and ``lna_out`` within 5 mV of ``lna_in``. The planted fault now fails the start-up row too.
   * - Reset loop margin 56.2 degrees reported while the burst state had 50.4 at ff_hot
     - The loop bench probed the reset loop only with the series switch on. In the burst state ``lna_in`` loses the PMUT's 262 fF and the loop crosses near 570 MHz.
     - The bench probes both states and reports the worse, 55.1 degrees at ff_hot on the extracted core with the resized LNA. A double-injection probe agreed with the cut probe within 1.7 degrees.
   * - LNA drain strap at 3.1 mA/um and single via2 and via3 cuts at up to 0.79 mA at ff_hot
     - The core was drawn with minimum straps and one cut at every via, and the LNA draws 0.72 mA at ff_hot.
     - Metal1 columns of 0.36 um, 0.8 um metal2 and metal3 runs and 2 x 2 via arrays on every supply and LNA path. The ``em`` bench reads 0.41 of the kit's limit at worst, at ff_hot.
   * - Loop-formula row at -3e-6 dB at every corner, unable to fail
     - Its capacitance channels measured the same admittances that make the return channel's divider, so the formula rebuilt the probe's own result, and the floating-input hold was never checked.
     - A, Cf, Cp and C_INNER from copies of their own, and the return path compared with a DC-held copy from 1 Hz up. The old 1 GH hold resonated near 7 Hz, inside the new sweep, so the return channel's hold is now 1e16 H (near 2 mHz).
   * - SNR 0.1 dB optimistic at ss_hot
     - The SNR was built on the model's own noise, which leaves out part of the input network and reads 0.08 to 0.12 dB below the transistors' ``.noise``.
     - The SNR takes the ``.noise`` output spectrum through the band-pass, and the model's noise is printed beside it.
   * - Column select of 2/4 um at 1.32 kohm at sf_cold, under the reset loop's 2 kohm bound
     - The select's resistance is lowest at sf_cold, where the trip point leaves both of its devices well on, and the plan's size was taken from fs_cold.
     - Select narrowed to 1.2/2.4 um: 2.30 kohm at sf_cold and 45.1 kohm at fs_cold, whose pole with ``col`` is 44.5 MHz. The reset loop keeps 65.6 degrees at sf_cold.
   * - Column noise, gain and echo rows gave no value once the column was drawn and listed
     - The noise and ac decks named the schematic's devices (for tnoimod 0 and the select's resistance), which the extracted column numbers afresh, and the echo post looked for a pixel's node under its hierarchical name, which the flat extraction writes as ``xpx0_lna_out``.
     - The column's noise bench is run by the channel's noise command with the selected pixel's nets, which finds the devices from the netlist and an operating point. The select's resistance comes from a 10 nA test current into ``col``, and the echo post reads flat names as hierarchical ones.
   * - LVS of the tile split ``pcom`` from the shunt's sources, though Magic's own extraction of the .mag joined them
     - The via4 from the shunt's metal4 landing to the ``pcom`` plate was drawn at the 0.8 um cut size. Magic's via4 area includes the metal4 enclosure, so the GDS that it wrote held no cut.
     - The via4 area is drawn 1.2 um square. LVS of the tile and the column match, and both DRC decks pass.
   * - LEF over the core still open on metal5, and on metal4 in part of the column, after ``lef write -hide``
     - Magic's ``-hide`` blocks each layer over the extent of that layer's own shapes only, and the core has no metal5.
     - ``layout/lef.tcl`` writes the metal1 to metal5 obstructions over the whole block itself, and ``loirx/lef.py`` fails a view with any layer open over ``lna_in``.
   * - Shunt and series switch both on for 0.72 ns after a reset in the receive window (``col_reset`` at tt, before the fix)
     - The asynchronous reset set the shunt and cleared the series switch on one edge, and the level shifter turns the shunt on faster than it turns the series switch off. The row select also fell before the series switch had opened.
     - The reset clears ``tx`` and the series switch at once and closes the shunt, SW2 and the row on later clock edges. The overlap is 0 and the shunt closes 127 ns after the series switch opens. The planted fault ``col_reset_shunt_early`` puts the shunt back on ``rst_n``.
   * - SNR 26.67 dB at ss_hot against the 27 dB stretch row
     - The LNA's NMOS at L 0.5 um put 24.4 x 0.5 um of gate on ``lna_in`` for the current that it gave, and at ss_hot the self-biased inverter runs at about 0.6 of its tt current.
     - NMOS at L 0.35 um, same width: 27.48 dB at ss_hot, 0.854 mW at tt. Its out via1 arrays became one column of four cuts on the tighter finger pitch.
   * - Recovery figure that halved or doubled for every 0.2 us that the check moved
     - The constant-amplitude sine fitted over one period could not follow the ring's 292 ns decay and read part of it as offset (+1 mV reported against about -0.4 mV).
     - A decaying ring with its decay and frequency free, whose envelope at the check and offset are printed apart. The PMUT rings at its damped 2.35 MHz, not at 2.4 MHz, so the frequency is fitted too.
   * - Start-up 0 ns at every corner
     - The settling clock started at a constant time in the script, inside the 1 us rail ramps, so settling during the ramp was never counted.
     - 10 ns rail steps in both orders, timed from the later rail's own 99% crossing in the traces, and a slow vdd judged on the safe state. The figure is now 257 to 266 ns.
