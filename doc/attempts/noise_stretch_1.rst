Noise stretch, attempt 1: shorter NMOS channel
==============================================

Case
  Noise at ss_hot on the extracted core with the LNA NMOS at 24.4/0.35 um
  and the PMOS at 16/0.5 um: 6.48 uVrms (``signoff sim signoff/loirx.toml
  noise --corner ss_hot``), against the 5 uVrms of the stretch row. The
  NMOS's thermal noise is 24.4 of the 42.0 uV2 at the source (58%), SW1
  7.45 uV2 and the PMOS 6.66 uV2, of which 2.78 uV2 is flicker.

Change
  The NMOS at L 0.3 um in the same four 6.1 um fingers, at a finger pitch of
  0.59 um, with the metal1 over the nfet dummies narrowed to 0.9 um so that
  it clears the out via arrays. The core passed DRC and LVS.

Result
  6.26 uVrms at ss_hot (same command), with the NMOS's thermal noise at
  22.6 uV2, and 0.862 mW at tt (``signoff sim signoff/loirx.toml echo
  --corner tt``). The stretch row stays 1.26 uVrms short. At 0.25 um the
  generator staggers the gate contacts, and the row no longer fits the
  floorplan of the LNA's script. The NMOS was kept at 0.35 um, which meets
  the SNR stretch row with 0.48 dB to spare at lower power.
