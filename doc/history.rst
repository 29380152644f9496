History study
=============

A check's value depends on how long its inputs have held their levels before its first edge, because slow internal nodes remember the last edges. SDFHx1's unextracted scan-multiplexer nets charge through leakage alone, and every cell has nodes that a clock or data edge leaves settling. The history study (``umpire-sheets history``) measures that dependence for every check class of the six cells at TT and writes ``lib/history.toml``, the history each class is built at. The start from the operating point and the transient histories are described in ``doc/method.rst`` (section Stimulus).

Method
------

A class is a check kind with its constrained pin and edge, and a flip-flop's hold is split by its stored state (``hold_static_D_rise``, ``setup_SE_rise``); a pulse class is its pin and level, and a clock-gate class says whether the gate is enabled. One table of each class is studied, the first ``when`` state in the plan's order, at (5, 5), (40, 40) and (320, 320) ps of its table, and at its unequal corners (320, 5) and (5, 320) ps, where a slow constrained ramp meets a fast clock and a kept value's change can start far before its clock edge (5, 40 and 320 ps for a pulse). At each point the study searches the value with the inputs at their check levels for 50, 300 and 1,000 ps after the last edge of the prelude that sets the stored state, and from the operating point of the check's own levels with the stored state held on its closed loops. An entry whose last two values differ by more than 0.1 ps is searched again at twice the longest history, four doublings at most (16,000 ps). Every search closes its bracket to 0.05 ps, a tenth of the tables' 0.5 ps, so that a 0.1 ps agreement can be read off it, and starts from the committed library's value at the point. A pulse is studied at its measured tolerance, before the full-swing floor. A history at which no offset passes (the cell still answers its prelude when the check begins) is recorded as undecided.

A class's direction is read from each entry's move, the value at the longest decided history less the value at the shortest: it grows where an entry moves up by more than 0.1 ps and none down, falls in the opposite case, is flat where none moves by more than 0.1 ps, and is mixed otherwise. Each class is built at the history that gives its most restrictive values:

- a class that falls (or a mixed class whose largest move is down) at the shortest history decided at every entry;
- a class that grows or stays flat at the operating point, where that lies at or above the longest transient within 0.1 ps at every entry, which is the longest history and the shortest run;
- otherwise at its settled history, the longest of its entries' first histories that the next one repeats within 0.1 ps.

A class that grows or stays flat with an entry that never settled and an operating point below it fails the study. No class did.

The first of these departs from the architecture's wording in one respect. Most entries never settle: their values creep by 0.1 to 0.6 ps a doubling from 1,000 to 16,000 ps, towards the operating point (SDFHx1's SE rise setup under (D * !SI) at (5, 5) ps: 22.31, 23.38, 23.93, 24.27, 24.62, 24.97 and 25.30 ps from 50 to 16,000 ps, 26.61 ps from the operating point). The operating point is the limit that such a transient approaches, so a growing class whose operating point lies above every longest transient is built there, although no transient agrees with it within 0.1 ps. A falling class needs no settled history at all, because its shortest history rules.

Results
-------

The study ran as ``umpire-sheets history --jobs 8`` on the six cells of ``lib/cells.txt``, with the committed version 0.6.0 values as first guesses, from a run cache that held the runs of its earlier runs: 1,498 searches in five rounds (1,156, 107, 80, 79 and 76), 289 entries, of which 70 were still moving by more than 0.1 ps after four doublings. Its rows are ``build/study/history.csv``. Of the 63 classes, 23 fall and are built at 50 ps, and 3 fall and are built at 300 ps because 50 ps was undecided at an entry (ICGx2's disabled ENA and SE holds and SDFHx1's static SE rise hold). 27 are built at the operating point: 13 flat, 13 growing and one mixed (DHLx1's D rise setup, which grows by 0.38 ps at (5, 5) ps and falls by 0.15 ps at (5, 320) ps, where its operating point stands 0.14 ps below the 50 ps value). The other 10 have an operating point more than 0.1 ps below their transient and are built at their settled history: 50 ps for 6 flat classes, 300 ps for DFFHQNx2's D fall setup and for two flat classes whose 50 ps history was undecided (DFFASRHQNx1's RESETN removal and SDFHx1's static SE fall hold), and 1,000 ps for ICGx2's enabled low pulse.

The table gives, for each class, the entry that moves most between its shortest and longest decided histories, every value of that entry, and the run at the passing end of each search (the first 12 hex digits of its deck hash in ``build/cache.sqlite``).

.. list-table::
   :header-rows: 1
   :widths: 10 16 10 8 22 34

   * - Cell
     - Class
     - Built at
     - Direction
     - Largest move, table and point
     - Values in ps by history in ps (op: the operating point), each with its passing run
   * - DFFASRHQNx1
     - ``CLK_pulse_high``
     - 50 ps
     - falls
     - -0.13 ps, ``CLK/min_pulse_width/rise_constraint/(D * RESETN * SETN)`` at (5) ps
     - 50: 50.74 (``ca95fa8b309c``); 300: 50.69 (``a33c87220c2f``); 1000: 50.60 (``91d1224bbc56``); op: 49.81 (``b5a5f87dd4b7``)
   * - DFFASRHQNx1
     - ``CLK_pulse_low``
     - operating point
     - flat
     - -0.00 ps, ``CLK/min_pulse_width/fall_constraint/(D * RESETN * SETN)`` at (40) ps
     - 50: 38.10 (``a95bb92117fb``); 300: 38.10 (``a56dca84f154``); 1000: 38.10 (``b991f05f78b3``); op: 38.10 (``6ebc8728ce02``)
   * - DFFASRHQNx1
     - ``RESETN_pulse_low``
     - operating point
     - flat
     - -0.02 ps, ``RESETN/min_pulse_width/fall_constraint/(CLK * SETN)`` at (5) ps
     - 50: 24.24 (``484b0b018777``); 300: 24.20 (``a1a4e28ede26``); 1000: 24.22 (``8c95855d3716``); op: 24.21 (``cd1c24a8858f``)
   * - DFFASRHQNx1
     - ``SETN_pulse_low``
     - operating point
     - flat
     - +0.01 ps, ``SETN/min_pulse_width/fall_constraint/(CLK * RESETN)`` at (5) ps
     - 50: 36.04 (``b29d586dcfa1``); 300: 36.05 (``cb3241df6768``); 1000: 36.04 (``5428ba81c393``); op: 36.02 (``02811f2475e0``)
   * - DFFASRHQNx1
     - ``hold_static_D_fall``
     - operating point
     - flat
     - +0.01 ps, ``D/hold_rising/(RESETN * SETN)/fall_constraint/static`` at (320, 320) ps
     - 50: 72.33 (``7f97f2e65c01``); 300: 72.33 (``70d35d248934``); 1000: 72.35 (``fc8189485d9c``); op: 72.33 (``1ada8c9d764b``)
   * - DFFASRHQNx1
     - ``hold_static_D_rise``
     - operating point
     - flat
     - -0.04 ps, ``D/hold_rising/(RESETN * SETN)/rise_constraint/static`` at (5, 5) ps
     - 50: 1.98 (``000e9b669669``); 300: 1.98 (``a39114791a69``); 1000: 1.94 (``dedfdb72915e``); op: 1.97 (``1b18be4a1be8``)
   * - DFFASRHQNx1
     - ``hold_toggle_D_fall``
     - 50 ps
     - falls
     - -1.83 ps, ``D/hold_rising/(RESETN * SETN)/fall_constraint/toggle`` at (320, 5) ps
     - 50: -6.22 (``5dbcde1d52ec``); 300: -6.39 (``e08f8212aa4a``); 1000: -6.70 (``bec1064ce861``); 2000: -7.01 (``3d599ad2c484``); 4000: -7.36 (``e67d095d660d``); 8000: -7.77 (``116a6196c3b7``); 16000: -8.04 (``b01b0eca84d9``); op: -9.73 (``98163aa72aff``)
   * - DFFASRHQNx1
     - ``hold_toggle_D_rise``
     - 50 ps
     - flat
     - +0.03 ps, ``D/hold_rising/(RESETN * SETN)/rise_constraint/toggle`` at (320, 320) ps
     - 50: -11.18 (``8ac0b7cc83a4``); 300: -11.18 (``c64adebc3138``); 1000: -11.15 (``7e8cf6842fe3``); op: -11.22 (``aa6579ed05dd``)
   * - DFFASRHQNx1
     - ``recovery_RESETN``
     - operating point
     - grows
     - +2.23 ps, ``RESETN/recovery_rising/(D * SETN)`` at (5, 5) ps
     - 50: -18.87 (``d8f99aac7cbc``); 300: -16.64 (``d64532e34bdf``); 1000: -16.64 (``ce5bfd1168d8``); op: -16.57 (``ac78bdc492d6``)
   * - DFFASRHQNx1
     - ``recovery_SETN``
     - operating point
     - grows
     - +0.31 ps, ``SETN/recovery_rising/(!D * RESETN)`` at (5, 5) ps
     - 50: -12.46 (``669df23b9b7b``); 300: -12.21 (``2638f856e729``); 1000: -12.15 (``60c8bb606715``); op: -11.74 (``be053b72bff1``)
   * - DFFASRHQNx1
     - ``removal_RESETN``
     - 300 ps
     - flat
     - -0.05 ps, ``RESETN/removal_rising/(D * SETN)`` at (320, 5) ps
     - 50: 115.84 (``aad05cfdab3e``); 300: 115.81 (``0b734c8d07ee``); 1000: 115.78 (``f53ea42a5fc7``); op: 113.60 (``cb51368ee404``)
   * - DFFASRHQNx1
     - ``removal_SETN``
     - 50 ps
     - falls
     - -0.95 ps, ``SETN/removal_rising/(!D * RESETN)`` at (40, 40) ps
     - 50: 44.83 (``e7693f5ef516``); 300: 44.58 (``32bcc82bc08c``); 1000: 44.37 (``8c003be59d7a``); 2000: 44.24 (``49ead479cb08``); 4000: 44.10 (``e525023a254f``); 8000: 43.97 (``e72f87e1f632``); 16000: 43.87 (``e6e36874a78c``); op: 43.50 (``695fe8d44372``)
   * - DFFASRHQNx1
     - ``setup_D_fall``
     - operating point
     - flat
     - -0.00 ps, ``D/setup_rising/(RESETN * SETN)/fall_constraint`` at (5, 5) ps
     - 50: 1.25 (``d13cdaee3752``); 300: 1.25 (``c99c6e0d09ed``); 1000: 1.25 (``5b46ded4bee6``); op: 1.25 (``2b4d3fd23b24``)
   * - DFFASRHQNx1
     - ``setup_D_rise``
     - operating point
     - flat
     - +0.01 ps, ``D/setup_rising/(RESETN * SETN)/rise_constraint`` at (40, 40) ps
     - 50: 14.74 (``1272c575bb2b``); 300: 14.74 (``7bca318b8879``); 1000: 14.75 (``1af2143aeda2``); op: 14.74 (``4d117371e145``)
   * - DFFHQNx2
     - ``CLK_pulse_high``
     - 50 ps
     - flat
     - -0.05 ps, ``CLK/min_pulse_width/rise_constraint/D`` at (40) ps
     - 50: 58.27 (``48705f3e336b``); 300: 58.27 (``9563144262eb``); 1000: 58.23 (``02458a0ba27c``); op: 57.86 (``3c16208f23db``)
   * - DFFHQNx2
     - ``CLK_pulse_low``
     - 50 ps
     - flat
     - -0.04 ps, ``CLK/min_pulse_width/fall_constraint/D`` at (40) ps
     - 50: 34.03 (``1ef2d7152a75``); 300: 34.01 (``ae7af721e895``); 1000: 33.99 (``80e918dc654c``); op: 33.98 (``179333e33950``)
   * - DFFHQNx2
     - ``hold_static_D_fall``
     - operating point
     - flat
     - -0.06 ps, ``D/hold_rising/fall_constraint/static`` at (40, 40) ps
     - 50: 19.81 (``2c84bafedf86``); 300: 19.75 (``6c8929b8f1d7``); 1000: 19.75 (``5547a3f1d0e3``); op: 19.87 (``eb07dcba5637``)
   * - DFFHQNx2
     - ``hold_static_D_rise``
     - operating point
     - flat
     - +0.02 ps, ``D/hold_rising/rise_constraint/static`` at (5, 5) ps
     - 50: 2.00 (``059c2100b801``); 300: 1.99 (``f5b300f13012``); 1000: 2.02 (``45f2947e4577``); op: 2.00 (``0f6c805bba7a``)
   * - DFFHQNx2
     - ``hold_toggle_D_fall``
     - 50 ps
     - falls
     - -0.84 ps, ``D/hold_rising/fall_constraint/toggle`` at (40, 40) ps
     - 50: 15.85 (``4f4378d9d655``); 300: 15.64 (``d135febb364b``); 1000: 15.45 (``0db6bf2b4f63``); 2000: 15.33 (``34c150c7ae84``); 4000: 15.21 (``e9ef51662c50``); 8000: 15.08 (``3e491dfde60c``); 16000: 15.01 (``e3c092f0032d``); op: 14.53 (``24ec63712fef``)
   * - DFFHQNx2
     - ``hold_toggle_D_rise``
     - 50 ps
     - falls
     - -1.06 ps, ``D/hold_rising/rise_constraint/toggle`` at (5, 320) ps
     - 50: 15.99 (``46ffa25a6475``); 300: 15.81 (``c007d611329c``); 1000: 15.58 (``297259a25f37``); 2000: 15.40 (``bc7c9cd0d18d``); 4000: 15.25 (``bf9c222d2160``); 8000: 15.07 (``76e6ba57033b``); 16000: 14.93 (``089917743e36``); op: 14.42 (``9ad1e97a3fc1``)
   * - DFFHQNx2
     - ``setup_D_fall``
     - 300 ps
     - grows
     - +1.98 ps, ``D/setup_rising/fall_constraint`` at (5, 5) ps
     - 50: 0.42 (``20483a7659de``); 300: 2.40 (``20066b6c714e``); 1000: 2.40 (``874c62c333d1``); op: 0.83 (``db3c36f5dcfc``)
   * - DFFHQNx2
     - ``setup_D_rise``
     - operating point
     - flat
     - -0.03 ps, ``D/setup_rising/rise_constraint`` at (5, 5) ps
     - 50: 9.68 (``0aadb5e2e714``); 300: 9.65 (``6c1c900fadb3``); 1000: 9.65 (``31783a7a6c5f``); op: 9.62 (``0078140f06ce``)
   * - DHLx1
     - ``CLK_pulse_high``
     - operating point
     - grows
     - +0.18 ps, ``CLK/min_pulse_width/rise_constraint/D`` at (320) ps
     - 50: 82.52 (``a07ec23ea5ba``); 300: 82.60 (``b2d53b72bdc6``); 1000: 82.71 (``edf7e84f28b3``); op: 83.11 (``f5b87a76160e``)
   * - DHLx1
     - ``hold_D_fall``
     - 50 ps
     - falls
     - -1.06 ps, ``D/hold_falling/fall_constraint`` at (40, 40) ps
     - 50: 7.87 (``5ac9dff25094``); 300: 7.54 (``a238ad929b85``); 1000: 7.33 (``d917597a4e18``); 2000: 7.21 (``cd10c978c9db``); 4000: 7.09 (``a8f6342d6869``); 8000: 6.98 (``1ed9b635888f``); 16000: 6.80 (``beddfe4ad225``); op: 6.77 (``0e82bd62056e``)
   * - DHLx1
     - ``hold_D_rise``
     - 50 ps
     - falls
     - -1.34 ps, ``D/hold_falling/rise_constraint`` at (320, 320) ps
     - 50: 49.04 (``f645c5d37c77``); 300: 48.81 (``b54d4b3537de``); 1000: 48.52 (``c0e953504d39``); 2000: 48.36 (``b159911caca4``); 4000: 48.17 (``0cf50357b37f``); 8000: 47.99 (``160eb6769440``); 16000: 47.70 (``5bc4bedf0cfd``); op: 47.31 (``2fb7a079aea6``)
   * - DHLx1
     - ``setup_D_fall``
     - operating point
     - grows
     - +0.48 ps, ``D/setup_falling/fall_constraint`` at (5, 320) ps
     - 50: 23.25 (``2b30af9ddd6d``); 300: 22.62 (``e52d7ae53192``); 1000: 22.84 (``fc9cc5373caa``); 2000: 23.04 (``8eb321bf7e33``); 4000: 23.24 (``e34b0cd173c1``); 8000: 23.45 (``456e1f09294a``); 16000: 23.73 (``d1b2ae1c9aa7``); op: 23.95 (``f65a08d34414``)
   * - DHLx1
     - ``setup_D_rise``
     - operating point
     - mixed
     - +0.38 ps, ``D/setup_falling/rise_constraint`` at (5, 5) ps
     - 50: 2.52 (``055377205bad``); 300: 2.81 (``450408c620ab``); 1000: 2.90 (``843a8ec247f7``); op: 3.29 (``fd3bed71b67b``)
   * - DLLx1
     - ``CLK_pulse_low``
     - 50 ps
     - falls
     - -0.11 ps, ``CLK/min_pulse_width/fall_constraint/D`` at (5) ps
     - 50: 24.04 (``f3c47500fab8``); 300: 23.98 (``98ed6950af51``); 1000: 23.93 (``46cc808853c2``); op: 23.75 (``f2fdba861167``)
   * - DLLx1
     - ``hold_D_fall``
     - 50 ps
     - falls
     - -0.44 ps, ``D/hold_rising/fall_constraint`` at (40, 40) ps
     - 50: 14.24 (``7618c7ed3f16``); 300: 14.04 (``852eb6626179``); 1000: 13.88 (``af19e5eb9e33``); 2000: 13.80 (``a2b0fd8ff7e7``); op: 13.39 (``b57a3c820b41``)
   * - DLLx1
     - ``hold_D_rise``
     - 50 ps
     - falls
     - -2.45 ps, ``D/hold_rising/rise_constraint`` at (320, 320) ps
     - 50: 19.68 (``8a328216af98``); 300: 19.14 (``3615fdde4fd1``); 1000: 18.61 (``3bafbb4b5644``); 2000: 18.30 (``c301d34f0589``); 4000: 17.95 (``538000284f7b``); 8000: 17.59 (``e43532ae0a45``); 16000: 17.22 (``5c64dc296fc7``); op: 16.32 (``609dcf1e79a7``)
   * - DLLx1
     - ``setup_D_fall``
     - operating point
     - grows
     - +0.37 ps, ``D/setup_rising/fall_constraint`` at (5, 5) ps
     - 50: 5.96 (``56177d41fbdf``); 300: 6.13 (``9cb647a8fc42``); 1000: 6.27 (``93f752506442``); 2000: 6.34 (``33c034d8e856``); op: 7.11 (``b819940e07e8``)
   * - DLLx1
     - ``setup_D_rise``
     - operating point
     - grows
     - +0.47 ps, ``D/setup_rising/rise_constraint`` at (40, 40) ps
     - 50: 18.15 (``412d17316876``); 300: 18.38 (``9ae8c3dcf22c``); 1000: 18.52 (``627681f813a5``); 2000: 18.62 (``86996bc135a9``); op: 19.03 (``eca96bffc874``)
   * - ICGx2
     - ``CLK_pulse_high``
     - 50 ps
     - falls
     - -0.16 ps, ``CLK/min_pulse_width/rise_constraint/(ENA) + (!ENA * SE)/ENA0SE1`` at (5) ps
     - 50: 22.06 (``a43e9877ad18``); 300: 21.91 (``51fef31eae5f``); 1000: 21.91 (``318b2e21d144``); op: 21.88 (``757f53674c7a``)
   * - ICGx2
     - ``CLK_pulse_low_disabled``
     - operating point
     - flat
     - +0.02 ps, ``CLK/min_pulse_width/fall_constraint/(!ENA * !SE)`` at (5) ps
     - 50: 27.17 (``a86538d4dd1e``); 300: 27.18 (``7a85f8c9680f``); 1000: 27.19 (``cedc2a27edac``); op: 27.15 (``e7cc3c5d2e9b``)
   * - ICGx2
     - ``CLK_pulse_low_enabled``
     - 1000 ps
     - grows
     - +0.37 ps, ``CLK/min_pulse_width/fall_constraint/(ENA) + (!ENA * SE)/ENA0SE1`` at (320) ps
     - 50: 97.64 (``8b321b8ad3b5``); 300: 97.79 (``e4017e57b436``); 1000: 97.97 (``ae389a231b89``); 2000: 98.01 (``47bf1598f508``); op: 96.97 (``07a299099298``)
   * - ICGx2
     - ``hold_disabled_ENA_rise``
     - 300 ps
     - falls
     - -1.98 ps, ``ENA/hold_rising/!SE/rise_constraint`` at (5, 5) ps
     - 50: -10.76 (``0cd8c96f0188``); 300: -12.65 (``467330e9f768``); 1000: -12.75 (``6f184b947f95``); op: -13.03 (``75b652a774fd``)
   * - ICGx2
     - ``hold_disabled_SE_rise``
     - 300 ps
     - falls
     - -2.38 ps, ``SE/hold_rising/!ENA/rise_constraint`` at (5, 5) ps
     - 50: -10.87 (``7f194c76615d``); 300: -13.08 (``6afb45557ccc``); 1000: -13.19 (``c8adbffcfb1b``); 2000: -13.25 (``cace4d27e2b9``); op: -13.47 (``fc044175d0ef``)
   * - ICGx2
     - ``hold_enabled_ENA_fall``
     - 50 ps
     - falls
     - -1.95 ps, ``ENA/hold_rising/!SE/fall_constraint`` at (5, 320) ps
     - 50: -17.85 (``1876344610e2``); 300: -18.41 (``24339b86ba8f``); 1000: -18.81 (``75d280fbd0ac``); 2000: -19.07 (``f1c1d903ce3f``); 4000: -19.31 (``ba449b7780fc``); 8000: -19.54 (``463fda7ed4a9``); 16000: -19.80 (``2d598ff10a45``); op: -20.44 (``2e8cefe47495``)
   * - ICGx2
     - ``hold_enabled_SE_fall``
     - 50 ps
     - falls
     - -2.06 ps, ``SE/hold_rising/!ENA/fall_constraint`` at (5, 320) ps
     - 50: -18.24 (``69c59eb1c5ab``); 300: -18.82 (``112cf01d230a``); 1000: -19.25 (``af8956b228df``); 2000: -19.52 (``0bb4d1cb6e0f``); 4000: -19.79 (``6851471e9cc5``); 8000: -20.04 (``0b1932773b07``); 16000: -20.30 (``e58ecba7a7f3``); op: -21.01 (``e4fa6722a15e``)
   * - ICGx2
     - ``setup_disabled_ENA_fall``
     - operating point
     - grows
     - +8.18 ps, ``ENA/setup_rising/!SE/fall_constraint`` at (5, 5) ps
     - 50: 31.98 (``5b6c87f09fd9``); 300: 39.42 (``6847360a738c``); 1000: 39.65 (``3e3c1d14a121``); 2000: 39.77 (``164d1f3ba6de``); 4000: 39.91 (``b8e9d40b6351``); 8000: 40.02 (``b6516f0af75b``); 16000: 40.17 (``ba70c04303f7``); op: 40.52 (``75bfe85b3dc9``)
   * - ICGx2
     - ``setup_disabled_SE_fall``
     - operating point
     - grows
     - +8.75 ps, ``SE/setup_rising/!ENA/fall_constraint`` at (5, 5) ps
     - 50: 31.94 (``b3e579cbe26b``); 300: 39.81 (``8b28a69fae19``); 1000: 40.08 (``a629d0f96be2``); 2000: 40.23 (``2ca6b5675eb6``); 4000: 40.38 (``607b3580e8ce``); 8000: 40.53 (``b578d3103d34``); 16000: 40.69 (``a8c67b52d047``); op: 41.07 (``cff6ad5b9c08``)
   * - ICGx2
     - ``setup_enabled_ENA_rise``
     - operating point
     - grows
     - +1.32 ps, ``ENA/setup_rising/!SE/rise_constraint`` at (320, 320) ps
     - 50: 129.84 (``84c111538e32``); 300: 130.06 (``5028f6fa9de1``); 1000: 130.35 (``7e429eedb918``); 2000: 130.53 (``38774d013684``); 4000: 130.72 (``ec06e7720c0c``); 8000: 130.92 (``fdcdf0178ec7``); 16000: 131.16 (``cb0020f238ba``); op: 131.67 (``52dafe0cc3d1``)
   * - ICGx2
     - ``setup_enabled_SE_rise``
     - operating point
     - grows
     - +1.30 ps, ``SE/setup_rising/!ENA/rise_constraint`` at (320, 320) ps
     - 50: 133.67 (``3bbe2ee30018``); 300: 133.88 (``fd995b382bf2``); 1000: 134.15 (``a11db2970322``); 2000: 134.33 (``c30538940303``); 4000: 134.54 (``f6ea8efa1c39``); 8000: 134.72 (``060d2346876d``); 16000: 134.97 (``edc502bc31fc``); op: 135.47 (``860362a844f9``)
   * - SDFHx1
     - ``CLK_pulse_high``
     - 50 ps
     - falls
     - -0.16 ps, ``CLK/min_pulse_width/rise_constraint/(D * SE * SI) + (D * !SE) + (!D * SE * SI)/D0SE1SI1`` at (5) ps
     - 50: 46.91 (``96c691a140d1``); 300: 46.81 (``a20fb3eb4e85``); 1000: 46.75 (``4b9173b78a8e``); op: 46.40 (``b219fa2235cf``)
   * - SDFHx1
     - ``CLK_pulse_low``
     - 50 ps
     - falls
     - -1.03 ps, ``CLK/min_pulse_width/fall_constraint/(D * SE * SI) + (D * !SE) + (!D * SE * SI)/D0SE1SI1`` at (40) ps
     - 50: 37.31 (``b12b0759e282``); 300: 37.18 (``8d8d697ae55d``); 1000: 36.97 (``80ab82820132``); 2000: 36.81 (``85bd8ed6d7ae``); 4000: 36.62 (``2cb82c485918``); 8000: 36.44 (``7062d0cc9296``); 16000: 36.28 (``5b61b7653e4b``); op: 35.76 (``ea21063d7247``)
   * - SDFHx1
     - ``hold_static_D_fall``
     - 50 ps
     - falls
     - -8.15 ps, ``D/hold_rising/(!SE * SI)/fall_constraint/static`` at (320, 320) ps
     - 50: 43.21 (``9818024ee785``); 300: 41.63 (``ccf6ecee0902``); 1000: 39.89 (``d05146e8dc4a``); 2000: 38.69 (``8733610ce23f``); 4000: 37.47 (``1588a0220245``); 8000: 36.24 (``2065f44e3f7b``); 16000: 35.06 (``91946af96ebd``); op: 31.32 (``7e7d561e2b59``)
   * - SDFHx1
     - ``hold_static_D_rise``
     - 50 ps
     - falls
     - -0.12 ps, ``D/hold_rising/(!SE * SI)/rise_constraint/static`` at (320, 5) ps
     - 50: -11.98 (``07dc47cb8231``); 300: -12.03 (``e483ff052a91``); 1000: -12.09 (``45905e3f766a``); op: -11.88 (``f0b32d463e54``)
   * - SDFHx1
     - ``hold_static_SE_fall``
     - 300 ps
     - flat
     - -0.08 ps, ``SE/hold_rising/(D * !SI)/fall_constraint/static`` at (320, 5) ps
     - 50: undecided; 300: -69.29 (``4d2d3089128c``); 1000: -69.37 (``1b05c29f8a2f``); op: -69.78 (``59dccb19241a``)
   * - SDFHx1
     - ``hold_static_SE_rise``
     - 300 ps
     - falls
     - -3.68 ps, ``SE/hold_rising/(D * !SI)/rise_constraint/static`` at (5, 5) ps
     - 50: -3.02 (``1fb01af2c8ca``); 300: -4.13 (``4ad8acd3ef74``); 1000: -4.87 (``4f9bb53adb0d``); 2000: -5.32 (``4710bfda99ca``); 4000: -5.78 (``14555d9eaf3e``); 8000: -6.22 (``ec5ee720082a``); 16000: -6.69 (``c9cca0894ac1``); op: -8.06 (``947cb2bed5a9``)
   * - SDFHx1
     - ``hold_static_SI_fall``
     - operating point
     - flat
     - +0.02 ps, ``SI/hold_rising/(D * SE)/fall_constraint/static`` at (320, 5) ps
     - 50: -5.60 (``0530117ba485``); 300: -5.60 (``135dbd1b3652``); 1000: -5.58 (``0eca80ae84dc``); op: -5.34 (``b45865f6900c``)
   * - SDFHx1
     - ``hold_static_SI_rise``
     - 50 ps
     - falls
     - -0.14 ps, ``SI/hold_rising/(D * SE)/rise_constraint/static`` at (320, 5) ps
     - 50: -4.58 (``322bb1081cb7``); 300: -4.63 (``95c8a78dfe87``); 1000: -4.72 (``516bcdaf8cec``); op: -5.38 (``f1e622e6a8d4``)
   * - SDFHx1
     - ``hold_toggle_D_fall``
     - 50 ps
     - falls
     - -4.47 ps, ``D/hold_rising/(!SE * SI)/fall_constraint/toggle`` at (320, 5) ps
     - 50: -18.56 (``d5f4bb370a9b``); 300: -19.05 (``cd37dbb0dd51``); 1000: -19.98 (``207a043a2135``); 2000: -20.68 (``79e48163a48a``); 4000: -21.45 (``37c49a09ee62``); 8000: -22.24 (``cadbd93c55de``); 16000: -23.02 (``9ae42dfd3245``); op: -26.00 (``77ae69a8c2d7``)
   * - SDFHx1
     - ``hold_toggle_D_rise``
     - 50 ps
     - falls
     - -0.74 ps, ``D/hold_rising/(!SE * SI)/rise_constraint/toggle`` at (5, 320) ps
     - 50: 5.62 (``8ad005358fb5``); 300: 5.50 (``5f70b5e4fb15``); 1000: 5.31 (``c864b0d765b5``); 2000: 5.20 (``7964d78f051e``); 4000: 5.08 (``b7ec496cc34c``); 8000: 4.97 (``2f3d4cba40c9``); 16000: 4.88 (``7c1b0636b3d2``); op: 4.67 (``e734038a6611``)
   * - SDFHx1
     - ``hold_toggle_SE_fall``
     - 50 ps
     - falls
     - -0.13 ps, ``SE/hold_rising/(D * !SI)/fall_constraint/toggle`` at (320, 320) ps
     - 50: -64.55 (``f64468b76204``); 300: -64.60 (``0feaeb412f5e``); 1000: -64.68 (``07fd84219f38``); op: -65.49 (``56346d386ab9``)
   * - SDFHx1
     - ``hold_toggle_SE_rise``
     - 50 ps
     - falls
     - -2.94 ps, ``SE/hold_rising/(D * !SI)/rise_constraint/toggle`` at (5, 5) ps
     - 50: -7.88 (``5aacea6d5841``); 300: -8.92 (``a051e5376321``); 1000: -9.48 (``e9623da3629f``); 2000: -9.83 (``c25e9807fd1e``); 4000: -10.17 (``0a17779fdcb6``); 8000: -10.51 (``eed4ddc40801``); 16000: -10.82 (``6913c234504e``); op: -11.99 (``ed32cb6c5161``)
   * - SDFHx1
     - ``hold_toggle_SI_fall``
     - 50 ps
     - falls
     - -2.28 ps, ``SI/hold_rising/(D * SE)/fall_constraint/toggle`` at (40, 40) ps
     - 50: 6.72 (``dc2974a7b2a7``); 300: 6.16 (``b85f0e91ac8c``); 1000: 5.67 (``1116ac4920df``); 2000: 5.37 (``c459bf697b11``); 4000: 5.08 (``34592030ef8b``); 8000: 4.78 (``1b3425ed1550``); 16000: 4.43 (``e7e1b667ca4d``); op: 3.60 (``fc165aaea700``)
   * - SDFHx1
     - ``hold_toggle_SI_rise``
     - 50 ps
     - flat
     - -0.08 ps, ``SI/hold_rising/(D * SE)/rise_constraint/toggle`` at (320, 320) ps
     - 50: -19.15 (``e5dea1e4b01a``); 300: -19.18 (``6ad5f181a25d``); 1000: -19.23 (``5b77007c74a1``); op: -19.59 (``850a08b99f49``)
   * - SDFHx1
     - ``setup_D_fall``
     - operating point
     - grows
     - +3.13 ps, ``D/setup_rising/(!SE * SI)/fall_constraint`` at (40, 40) ps
     - 50: 6.53 (``3bbf26c016c5``); 300: 7.63 (``70e2c736033c``); 1000: 8.25 (``92a69f25fc17``); 2000: 8.61 (``5bfea0a69a45``); 4000: 8.97 (``8c774400793a``); 8000: 9.32 (``35e7226927c5``); 16000: 9.66 (``181e8c1c12de``); op: 10.87 (``a6a0f504b08a``)
   * - SDFHx1
     - ``setup_D_rise``
     - 50 ps
     - flat
     - -0.10 ps, ``D/setup_rising/(!SE * SI)/rise_constraint`` at (5, 320) ps
     - 50: -1.40 (``e5cb36158791``); 300: -1.45 (``ad2509f3b379``); 1000: -1.50 (``661fa80509cf``); op: -1.97 (``6acd5385e9a9``)
   * - SDFHx1
     - ``setup_SE_fall``
     - operating point
     - grows
     - +0.14 ps, ``SE/setup_rising/(D * !SI)/fall_constraint`` at (320, 5) ps
     - 50: 93.10 (``5c8e207d6ca4``); 300: 93.15 (``c069d3f8a6bc``); 1000: 93.23 (``253d5c2d84cd``); op: 93.51 (``52a444a9d88c``)
   * - SDFHx1
     - ``setup_SE_rise``
     - operating point
     - grows
     - +2.99 ps, ``SE/setup_rising/(D * !SI)/rise_constraint`` at (5, 5) ps
     - 50: 22.30 (``449327c3f4f9``); 300: 23.39 (``b8b4a55c7c77``); 1000: 23.94 (``7383edfefae1``); 2000: 24.27 (``af06c29f06d3``); 4000: 24.61 (``a519aa22728b``); 8000: 24.97 (``c54a821dea41``); 16000: 25.29 (``4798a9592498``); op: 26.60 (``a40fcf21a704``)
   * - SDFHx1
     - ``setup_SI_fall``
     - 50 ps
     - flat
     - +0.01 ps, ``SI/setup_rising/(D * SE)/fall_constraint`` at (5, 5) ps
     - 50: 14.70 (``838a5ca8d751``); 300: 14.71 (``af45d0890ed8``); 1000: 14.71 (``045a581a003d``); op: 12.20 (``d8c47bdce7f3``)
   * - SDFHx1
     - ``setup_SI_rise``
     - operating point
     - flat
     - -0.10 ps, ``SI/setup_rising/(D * SE)/rise_constraint`` at (5, 320) ps
     - 50: -5.81 (``1a32e1f520f5``); 300: -5.85 (``6fbfe9207f82``); 1000: -5.91 (``b2a811646ba4``); op: -5.77 (``d48e2d2e1d3f``)

The largest effects are where the architecture expected them. SDFHx1's D fall hold (static, under (!SE * SI)) falls by 8.15 ps from 50 to 16,000 ps at (320, 320) ps and stands 4.86 ps lower still from the operating point, and its D fall setup grows by 3.13 ps and its SE rise setup by 2.99 ps, with their operating points another 1.90 and 1.68 ps up. ICGx2's disabled setups grow by 8.2 and 8.8 ps at (5, 5) ps, almost all of it between 50 and 300 ps. Twenty-one classes move by no more than 0.1 ps at every entry.

Eleven searches were undecided. Eight at 50 ps: DFFASRHQNx1's RESETN removal at (5, 5), (40, 40), (320, 320) and (5, 320) ps, where QN is still rising from the prelude's asserting edge when the clock comes (review row R68), ICGx2's disabled ENA and SE holds at (320, 320) ps, and SDFHx1's static SE holds under (D * !SI) at (320, 5) ps, whose boundaries (near -68 ps for ICGx2) lie where the change would start before the prelude ends on the parked run's axis (review rows R66 and R71). Three at long histories, where a run stopped with "timestep too small": SDFHx1's static D fall hold at (320, 5) ps after 16,000 ps, ICGx2's disabled ENA hold at (320, 5) ps after 4,000 ps and its enabled SE fall hold at (320, 320) ps after 8,000 ps. Each of the three falls with the history and is ruled on its shorter histories.

Clock histories
---------------

No prelude above ends with a clock edge at the check's own levels, as in a cell whose clock runs: DFFASRHQNx1 sets its stored state with SETN or RESETN, DFFHQNx2 and SDFHx1 capture through the first data levels that give it and move the pins back, and a latch's setup and hold start open from time zero. The clock history study (``umpire-sheets clock-history``) adds, for every class, the history in which the clock sets the state. The run starts from the operating point of the check's own levels with the clock at its other level and the stored value held on every loop closed there (a flip-flop with CLK high, a latch and the clock gate closed), the limit of a clock that has rested in its long phase until every node has settled. The clock then returns with a 5 ps edge, and the check's first edge comes 50, 300 or 1,000 ps later. Where the return itself captures or closes (a flip-flop's low clock pulse, a latch's or the clock gate's pulse that starts closed), the data or enable pins rest at the fewest levels that store the value and return after the clock; a recovery or removal rests released and asserts its pin last (``doc/method.rst``, section Stimulus). A clock edge that merely repeats a capture moves nodes that only leakage then restores: after one capture pulse at the check's levels the clocked gate (``doc/method.rst``, section Accuracy gates) found DFFASRHQNx1's D fall setup under ``(RESETN * SETN)`` at (20, 20) ps at 2.72 ps (run ``dcf670fa86ea``), 2.46 ps above version 0.6.1, which built it from the operating point.

The study searches the same entries as the history study, at the same points and to the same 0.05 ps bracket, hinted with the committed value: once at the history ``lib/history.toml`` gives the class and once at each of the three clock histories. A clock history at which no offset passes, or whose verdict stays the same over the search's 12 outward steps, is undecided and left out of the class's means. For each class it takes the mean of its entries at each clock history decided at every entry, and the clock history chosen is the shortest whose mean lies within 0.1 ps of the largest, since the values still creep from 300 to 1,000 ps (SDFHx1's D fall setup under ``(!SE * SI)`` at (5, 5) ps: 14.31, 16.09 and 16.55 ps) and every 1,000 ps of history lengthens every run of the class. The class is built at that clock history where its mean lies more than 0.1 ps above the mean of the same entries at its own history, and ``lib/clock.toml`` lists it; every other class keeps its own history, and the file names it in a comment with both means.

The study ran as ``umpire-sheets clock-history --jobs 6 --lib LIB`` on the six cells of ``lib/cells.txt`` at TT, after the history study's rule file of version 0.6.0, with ``LIB`` a folder holding the version 0.6.1 libraries, whose values are the first guesses: 1,156 searches on 289 entries in one round, from a run cache that held the runs of three earlier starts of the same study, two of them on the same guesses, so that its own runs were mostly taken from the cache. Its rows are ``build/study/clock.csv``. Fourteen searches were undecided, all at clock histories: DFFASRHQNx1's RESETN removal at 50 ps at four points, as at its own 50 ps history (review row R68), and at 50 ps ICGx2's disabled ENA and SE setups at four points each, whose verdict stays a failure over the search's 12 outward steps, and its disabled ENA and SE holds at (320, 320) ps, whose boundary lies where the change would start before the clock returns.

Of the 63 classes, 22 are built at a clock history: 16 at 50 ps, 2 at 300 ps and 4 at 1,000 ps. They are the three flip-flops' D fall setups, SDFHx1's SE rise setup, DLLx1's D fall and DHLx1's D rise setups, ICGx2's enabled ENA and SE setups, 13 flip-flop hold classes (3 of DFFASRHQNx1, 2 of DFFHQNx2, 8 of SDFHx1) and DFFASRHQNx1's CLK low pulse. No recovery, removal, latch hold, clock-gate hold or clock-gate pulse class moves. Against the entries at their own history, the clocked classes' means rise by 0.11 to 3.96 ps, and single entries move by -0.48 to +5.60 ps. The table gives each clocked class with the entry that rises most.

.. list-table::
   :header-rows: 1
   :widths: 10 16 8 10 24 32

   * - Cell
     - Class
     - Built at
     - Own history
     - Mean of the studied entries in ps: own; clock at 50, 300, 1000 ps
     - Largest rise at an entry: table and point, own value and clock value in ps, with their passing runs
   * - DFFASRHQNx1
     - ``CLK_pulse_low``
     - clock 50 ps
     - operating point
     - 53.51; 53.99, 53.96, 53.93
     - ``CLK/min_pulse_width/fall_constraint/(D * RESETN * SETN)`` at (5) ps: 26.48 (``452df06e9cdb``) and 27.59 (``4f92a133f2ed``), +1.11
   * - DFFASRHQNx1
     - ``hold_static_D_rise``
     - clock 50 ps
     - operating point
     - -13.76; -12.89, -13.19, -13.35
     - ``D/hold_rising/(RESETN * SETN)/rise_constraint/static`` at (5, 320) ps: 12.02 (``25e5502eca00``) and 13.47 (``b6fdd0130763``), +1.45
   * - DFFASRHQNx1
     - ``hold_toggle_D_fall``
     - clock 50 ps
     - 50 ps
     - 25.85; 26.10, 25.84, 25.71
     - ``D/hold_rising/(RESETN * SETN)/fall_constraint/toggle`` at (40, 40) ps: 16.45 (``f7759a6a3580``) and 17.12 (``b318f050b039``), +0.67
   * - DFFASRHQNx1
     - ``hold_toggle_D_rise``
     - clock 50 ps
     - 50 ps
     - -10.33; -9.04, -9.47, -9.64
     - ``D/hold_rising/(RESETN * SETN)/rise_constraint/toggle`` at (5, 5) ps: -7.06 (``ba04c1def11b``) and -5.46 (``73785f77fc8a``), +1.59
   * - DFFASRHQNx1
     - ``setup_D_fall``
     - clock 300 ps
     - operating point
     - -5.26; -1.37, -1.30, -1.26
     - ``D/setup_rising/(RESETN * SETN)/fall_constraint`` at (320, 320) ps: -17.16 (``c5df1bdcf4b9``) and -11.55 (``431a9d98d27e``), +5.60
   * - DFFHQNx2
     - ``hold_static_D_rise``
     - clock 50 ps
     - operating point
     - -10.52; -9.47, -9.72, -9.89
     - ``D/hold_rising/rise_constraint/static`` at (5, 320) ps: 12.18 (``ba382db5d2e9``) and 13.72 (``3ee477c8e25c``), +1.54
   * - DFFHQNx2
     - ``hold_toggle_D_rise``
     - clock 50 ps
     - 50 ps
     - -4.85; -4.74, -5.05, -5.24
     - ``D/hold_rising/rise_constraint/toggle`` at (5, 5) ps: -3.79 (``da80522eb148``) and -3.45 (``665d0f8e3bb6``), +0.34
   * - DFFHQNx2
     - ``setup_D_fall``
     - clock 300 ps
     - 300 ps
     - -3.53; -2.77, -2.67, -2.63
     - ``D/setup_rising/fall_constraint`` at (320, 320) ps: -14.53 (``7ed6448615e4``) and -13.25 (``5fada0dc8e2b``), +1.27
   * - DHLx1
     - ``setup_D_rise``
     - clock 50 ps
     - operating point
     - -2.21; -2.09, -2.04, -2.00
     - ``D/setup_falling/rise_constraint`` at (320, 320) ps: -12.40 (``4b4efbd1f7c0``) and -12.09 (``bfd0f4a18990``), +0.30
   * - DLLx1
     - ``setup_D_fall``
     - clock 50 ps
     - operating point
     - 5.38; 7.95, 7.99, 8.02
     - ``D/setup_rising/fall_constraint`` at (320, 5) ps: 49.57 (``e8c2b2478ec7``) and 53.68 (``0a7f20799cf7``), +4.11
   * - ICGx2
     - ``setup_enabled_ENA_rise``
     - clock 1000 ps
     - operating point
     - 79.07; 79.41, 79.54, 79.65
     - ``ENA/setup_rising/!SE/rise_constraint`` at (5, 320) ps: 95.49 (``01667056d74e``) and 96.65 (``79b162d355f7``), +1.16
   * - ICGx2
     - ``setup_enabled_SE_rise``
     - clock 1000 ps
     - operating point
     - 80.94; 81.30, 81.42, 81.53
     - ``SE/setup_rising/!ENA/rise_constraint`` at (5, 320) ps: 95.92 (``2ff78e4289d4``) and 97.07 (``f0a1210c6228``), +1.16
   * - SDFHx1
     - ``hold_static_D_rise``
     - clock 50 ps
     - 50 ps
     - -25.61; -24.47, -24.92, -25.04
     - ``D/hold_rising/(!SE * SI)/rise_constraint/static`` at (5, 5) ps: -17.94 (``8fc5b9dc666f``) and -16.00 (``c095ee927a2e``), +1.94
   * - SDFHx1
     - ``hold_static_SE_fall``
     - clock 50 ps
     - 300 ps
     - -47.80; -46.61, -47.26, -47.45
     - ``SE/hold_rising/(D * !SI)/fall_constraint/static`` at (5, 5) ps: -33.37 (``3ba5f4304d35``) and -30.88 (``afd6336e7809``), +2.48
   * - SDFHx1
     - ``hold_static_SI_rise``
     - clock 50 ps
     - 50 ps
     - -20.15; -19.43, -19.78, -19.88
     - ``SI/hold_rising/(D * SE)/rise_constraint/static`` at (5, 5) ps: -14.74 (``2ec4cc64bf13``) and -13.46 (``80e091753983``), +1.29
   * - SDFHx1
     - ``hold_toggle_D_fall``
     - clock 50 ps
     - 50 ps
     - 12.66; 12.79, 11.86, 11.17
     - ``D/hold_rising/(!SE * SI)/fall_constraint/toggle`` at (5, 5) ps: 3.60 (``10aee550faef``) and 4.12 (``912809b389cb``), +0.52
   * - SDFHx1
     - ``hold_toggle_D_rise``
     - clock 50 ps
     - 50 ps
     - -19.97; -19.51, -20.17, -20.29
     - ``D/hold_rising/(!SE * SI)/rise_constraint/toggle`` at (5, 5) ps: -12.03 (``f787ba66bd75``) and -10.12 (``a019bc72e137``), +1.92
   * - SDFHx1
     - ``hold_toggle_SE_fall``
     - clock 50 ps
     - 50 ps
     - -43.95; -43.30, -43.67, -43.87
     - ``SE/hold_rising/(D * !SI)/fall_constraint/toggle`` at (5, 5) ps: -28.17 (``d45720c1a477``) and -27.03 (``ed0c3c1f2b38``), +1.14
   * - SDFHx1
     - ``hold_toggle_SI_fall``
     - clock 50 ps
     - 50 ps
     - 12.36; 12.61, 12.08, 11.66
     - ``SI/hold_rising/(D * SE)/fall_constraint/toggle`` at (5, 5) ps: 4.17 (``5d4bba84d759``) and 4.82 (``c9a3649ea26b``), +0.65
   * - SDFHx1
     - ``hold_toggle_SI_rise``
     - clock 50 ps
     - 50 ps
     - -15.24; -14.45, -15.03, -15.16
     - ``SI/hold_rising/(D * SE)/rise_constraint/toggle`` at (5, 5) ps: -10.26 (``88128f1e3cce``) and -8.07 (``b1487c74471c``), +2.19
   * - SDFHx1
     - ``setup_D_fall``
     - clock 1000 ps
     - operating point
     - 8.42; 8.34, 9.22, 9.70
     - ``D/setup_rising/(!SE * SI)/fall_constraint`` at (5, 5) ps: 14.14 (``59a4c375c794``) and 16.55 (``32f4b4e4a426``), +2.40
   * - SDFHx1
     - ``setup_SE_rise``
     - clock 1000 ps
     - operating point
     - 26.30; 26.33, 26.86, 27.22
     - ``SE/setup_rising/(D * !SI)/rise_constraint`` at (5, 5) ps: 26.60 (``a40fcf21a704``) and 28.54 (``56f6e00db970``), +1.95
