Noise stretch, attempt 3: the power row spent on the LNA
========================================================

Case
  As in attempt 1: 6.26 uVrms at ss_hot and 0.862 mW at tt with the NMOS at
  24.4/0.3 um and the PMOS at 16/0.5 um.

Change
  The PMOS widened to 17 um in four 4.25 um fingers, which raises the trip
  point and the LNA's current until the power at tt reaches the 0.9 mW row.
  The core passed LVS. Its DRC was not clean, since the script's row extents
  are set for 4 um fingers, and the layout was not kept.

Result
  6.22 uVrms at ss_hot (``signoff sim signoff/loirx.toml noise --corner
  ss_hot``) at 0.896 mW at tt (``signoff sim signoff/loirx.toml echo
  --corner tt``). The noise table of that run, in uV2 at the source, is
  given below.

  ==================== ======= =======
  Part                 uV2     Share
  ==================== ======= =======
  LNA NMOS, thermal    22.02   56.9%
  LNA NMOS, flicker     1.36    3.5%
  LNA PMOS, thermal     3.43    8.8%
  LNA PMOS, flicker     2.42    6.3%
  SW1                   7.47   19.3%
  Gate drivers          0.53    1.4%
  Follower              1.35    3.5%
  Rest                  0.14    0.4%
  Total                38.71
  ==================== ======= =======

  The stretch row allows 25 uV2. SW1, the gate drivers and the follower
  hold 9.35 uV2 of it, which leaves 15.7 uV2 for the LNA against the 29.2
  uV2 here, so the LNA would need about 1.9 times its gm at ss_hot. SW1's
  share does not fall with its width, because its capacitance at the inner
  electrode and at ``lna_in`` raises the noise gain as fast as its
  resistance falls. The self-biased inverter carries about 0.6 of its tt
  current at ss_hot, so that gm costs at least 1.9 times the LNA's current
  at tt as well, about 1.6 mW for the channel against the 0.9 mW row. The
  stretch row is out of reach of this topology within the power row. A bias
  that holds the LNA's current over the corners would be needed.
