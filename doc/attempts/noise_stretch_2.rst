Noise stretch, attempt 2: both LNA devices short
================================================

Case
  As in attempt 1: 6.48 uVrms at ss_hot with the NMOS at 24.4/0.35 um, and
  6.26 uVrms with it at 0.3 um. The PMOS at 16/0.5 um adds 6.66 uV2 and
  little gm at ss_hot.

Change
  The NMOS at 24.4/0.3 um as in attempt 1 and the PMOS at 16/0.35 um, both
  in four fingers, to cut the gate capacitance of both devices and raise the
  PMOS's gm. The core passed DRC and LVS.

Result
  5.86 uVrms at ss_hot (``signoff sim signoff/loirx.toml noise --corner
  ss_hot``), still 0.86 uVrms over the stretch row, and two locked rows
  fail. The shorter PMOS moves the trip point up, so the power at tt rises
  to 1.27 mW (``signoff sim signoff/loirx.toml echo --corner tt``), and it
  loses output resistance, so the gain at ff_hot falls to 17.20 dB
  (``signoff sim signoff/loirx.toml ac --corner ff_hot``). SW1 now holds
  7.68 of the 34.4 uV2 (22%). The PMOS was left at 0.5 um.
