History study
=============

A check's value depends on how long its inputs have held their levels before its first edge, because slow internal nodes remember the last edges. SDFHx1's unextracted scan-multiplexer nets charge through leakage alone, and every cell has nodes that a clock or data edge leaves settling. The history study (``umpire-sheets history``) measures that dependence for every check class of the six cells at TT and writes ``lib/history.toml``, the history each class is built at. The start from the operating point and the transient histories are described in ``doc/method.rst`` (section Stimulus).

Method
------

A class is a check kind with its constrained pin and edge, and a flip-flop's hold is split by its stored state (``hold_static_D_rise``, ``setup_SE_rise``); a pulse class is its pin and level, and a clock-gate class says whether the gate is enabled. Where a class is searched in more than one side state (a ``when`` of the kit, or a minterm of a pulse's ``when``), each state is a class of its own, named by the levels in which the states differ (``setup_SE_fall_D0SI1``, ``CLK_pulse_low_D1``), since the states of one class can ask for different histories: SDFHx1's SE fall setup under ``(D * !SI)`` stands highest from the operating point and under ``(!D * SI)`` after a clock capture (review row R76). Every table of every class is studied, at (5, 5), (40, 40) and (320, 320) ps of its table, and at its unequal corners (320, 5) and (5, 320) ps, where a slow constrained ramp meets a fast clock and a kept value's change can start far before its clock edge (5, 40 and 320 ps for a pulse). At each point the study searches the value with the inputs at their check levels for 50, 300 and 1,000 ps after the last edge of the prelude that sets the stored state, and from the operating point of the check's own levels with the stored state held on its closed loops. An entry whose last two values differ by more than 0.1 ps is searched again at twice the longest history, four doublings at most (16,000 ps). Every search closes its bracket to 0.05 ps, a tenth of the tables' 0.5 ps, so that a 0.1 ps agreement can be read off it, and starts from the committed library's value at the point. A pulse is studied at its measured tolerance, before the full-swing floor. A history at which no offset passes (the cell still answers its prelude when the check begins) is recorded as undecided.

A class's direction is read from each entry's move, the value at the longest decided history less the value at the shortest: it grows where an entry moves up by more than 0.1 ps and none down, falls in the opposite case, is flat where none moves by more than 0.1 ps, and is mixed otherwise. Each class is built at the history that gives its most restrictive values:

- a class that falls (or a mixed class whose largest move is down) at the shortest history decided at every entry;
- a class that grows or stays flat at the operating point, where that lies at or above the longest transient within 0.1 ps at every entry, which is the longest history and the shortest run;
- otherwise at its settled history, the longest of its entries' first histories that the next one repeats within 0.1 ps.

A class that grows or stays flat with an entry that never settled and an operating point below it fails the study. No class did.

The first of these departs from the architecture's wording in one respect. Most entries never settle: their values creep by 0.1 to 0.6 ps a doubling from 1,000 to 16,000 ps, towards the operating point (SDFHx1's SE rise setup under (D * !SI) at (5, 5) ps: 22.31, 23.38, 23.93, 24.27, 24.62, 24.97 and 25.30 ps from 50 to 16,000 ps, 26.61 ps from the operating point). The operating point is the limit that such a transient approaches, so a growing class whose operating point lies above every longest transient is built there, although no transient agrees with it within 0.1 ps. A falling class needs no settled history at all, because its shortest history rules.

Results
-------

The study ran as ``umpire-sheets history --jobs 7`` on the six cells of ``lib/cells.txt``, with the committed version 0.6.2 values as first guesses, from an empty run cache, in 83 min: 2,287 searches in five rounds (1,828, 143, 109, 106 and 101), 457 entries, of which 97 were still moving by more than 0.1 ps after four doublings. Its rows are ``build/study/history.csv``. Of the 107 classes, 40 fall and are built at 50 ps, and 3 fall and are built at 300 ps because 50 ps was undecided at an entry (DFFASRHQNx1's RESETN removal and ICGx2's disabled ENA and SE holds). 41 are built at the operating point: 20 flat, 20 growing and one mixed (DHLx1's D rise setup, which grows by 0.35 ps at (5, 5) ps and falls by 0.15 ps at (5, 320) ps, where its operating point stands 0.14 ps below the 50 ps value). The other 23 have an operating point more than 0.1 ps below their transient and are built at their settled history: 50 ps for 15 flat classes and for SDFHx1's static SI rise hold with D high, which grows by 0.10 ps; 300 ps for DFFHQNx2's D fall setup and SDFHx1's SE fall setup under ``(!D * SI)`` and SI fall setup with D low; and 1,000 ps for ICGx2's three enabled low pulses and SDFHx1's CLK high pulse with D and SE low and SI high. A state's rule can differ from its neighbour's: SDFHx1's SE fall setup is built from the operating point under ``(D * !SI)`` and at 300 ps under ``(!D * SI)``, where the operating point stands 3.16 ps below the settled transient, and five SDFHx1 CLK high pulse states are built from the operating point or at 1,000 ps while the other three fall and are built at 50 ps. Of the classes searched in one state only, one moved against version 0.6.2: DFFHQNx2's static D fall hold now falls by 0.81 ps and is built at 50 ps, where version 0.6.2 started it from the operating point. The static holds and removals are judged on QN alone since version 0.6.1, and this is the first history study of them on that rule.

The table gives, for each class, the entry that moves most between its shortest and longest decided histories, every value of that entry, and the run at the passing end of each search (the first 12 hex digits of its deck hash in ``build/cache.sqlite``).

.. csv-table::
   :header: "Cell", "Class", "Built at", "Direction", "Largest move, table and point", "Values in ps by history in ps (op: the operating point), each with its passing run"
   :widths: 10 16 10 8 22 34

   DFFASRHQNx1, "``CLK_pulse_high_D0``", operating point, flat, "-0.02 ps, ``CLK/min_pulse_width/rise_constraint/(!D * RESETN * SETN)`` at (5) ps", "50: 38.60 (``8320214fb2cd``); 300: 38.59 (``4485d0b2e75e``); 1000: 38.58 (``f5cd6bb590b8``); op: 38.49 (``fe37462ccbc9``)"
   DFFASRHQNx1, "``CLK_pulse_high_D1``", 50 ps, falls, "-0.13 ps, ``CLK/min_pulse_width/rise_constraint/(D * RESETN * SETN)`` at (5) ps", "50: 50.74 (``ca95fa8b309c``); 300: 50.69 (``a33c87220c2f``); 1000: 50.60 (``91d1224bbc56``); op: 49.81 (``b5a5f87dd4b7``)"
   DFFASRHQNx1, "``CLK_pulse_low_D0``", operating point, flat, "-0.01 ps, ``CLK/min_pulse_width/fall_constraint/(!D * RESETN * SETN)`` at (5) ps", "50: 29.42 (``882673872b85``); 300: 29.41 (``d684907b6f57``); 1000: 29.41 (``96e29f0d0c11``); op: 29.40 (``c11349b1b760``)"
   DFFASRHQNx1, "``CLK_pulse_low_D1``", operating point, flat, "-0.00 ps, ``CLK/min_pulse_width/fall_constraint/(D * RESETN * SETN)`` at (40) ps", "50: 38.10 (``a95bb92117fb``); 300: 38.10 (``a56dca84f154``); 1000: 38.10 (``b991f05f78b3``); op: 38.10 (``6ebc8728ce02``)"
   DFFASRHQNx1, "``RESETN_pulse_low_CLK0``", operating point, flat, "-0.03 ps, ``RESETN/min_pulse_width/fall_constraint/(!CLK * SETN)`` at (5) ps", "50: 25.34 (``e402dba37c91``); 300: 25.31 (``2a6443273f6b``); 1000: 25.31 (``09a5f95a030f``); op: 25.29 (``2baa8ffed583``)"
   DFFASRHQNx1, "``RESETN_pulse_low_CLK1``", operating point, flat, "-0.02 ps, ``RESETN/min_pulse_width/fall_constraint/(CLK * SETN)`` at (5) ps", "50: 24.24 (``484b0b018777``); 300: 24.20 (``a1a4e28ede26``); 1000: 24.22 (``8c95855d3716``); op: 24.21 (``cd1c24a8858f``)"
   DFFASRHQNx1, "``SETN_pulse_low_CLK0``", operating point, flat, "+0.01 ps, ``SETN/min_pulse_width/fall_constraint/(!CLK * RESETN)`` at (5) ps", "50: 30.61 (``d823703c9a42``); 300: 30.61 (``7d585e065858``); 1000: 30.62 (``06db90916f3f``); op: 30.64 (``45d4ec3b5977``)"
   DFFASRHQNx1, "``SETN_pulse_low_CLK1``", operating point, flat, "+0.01 ps, ``SETN/min_pulse_width/fall_constraint/(CLK * RESETN)`` at (5) ps", "50: 36.04 (``b29d586dcfa1``); 300: 36.05 (``cb3241df6768``); 1000: 36.04 (``5428ba81c393``); op: 36.02 (``02811f2475e0``)"
   DFFASRHQNx1, "``hold_static_D_fall``", operating point, flat, "+0.02 ps, ``D/hold_rising/(RESETN * SETN)/fall_constraint/static`` at (320, 320) ps", "50: 22.47 (``a0df18b9565e``); 300: 22.47 (``ebde195233fa``); 1000: 22.50 (``c8313eb45a59``); op: 22.47 (``1af16b189ba2``)"
   DFFASRHQNx1, "``hold_static_D_rise``", operating point, flat, "+0.01 ps, ``D/hold_rising/(RESETN * SETN)/rise_constraint/static`` at (5, 320) ps", "50: 12.01 (``b3fcff5fb272``); 300: 12.01 (``9873004e54b6``); 1000: 12.02 (``1daeb337a5c8``); op: 12.02 (``25e5502eca00``)"
   DFFASRHQNx1, "``hold_toggle_D_fall``", 50 ps, falls, "-1.83 ps, ``D/hold_rising/(RESETN * SETN)/fall_constraint/toggle`` at (320, 5) ps", "50: -6.22 (``5dbcde1d52ec``); 300: -6.39 (``e08f8212aa4a``); 1000: -6.70 (``bec1064ce861``); 2000: -7.01 (``3d599ad2c484``); 4000: -7.36 (``e67d095d660d``); 8000: -7.77 (``116a6196c3b7``); 16000: -8.04 (``b01b0eca84d9``); op: -9.73 (``98163aa72aff``)"
   DFFASRHQNx1, "``hold_toggle_D_rise``", 50 ps, flat, "+0.03 ps, ``D/hold_rising/(RESETN * SETN)/rise_constraint/toggle`` at (320, 320) ps", "50: -11.18 (``8ac0b7cc83a4``); 300: -11.18 (``c64adebc3138``); 1000: -11.15 (``7e8cf6842fe3``); op: -11.22 (``aa6579ed05dd``)"
   DFFASRHQNx1, "``recovery_RESETN``", operating point, grows, "+2.23 ps, ``RESETN/recovery_rising/(D * SETN)`` at (5, 5) ps", "50: -18.87 (``d8f99aac7cbc``); 300: -16.64 (``d64532e34bdf``); 1000: -16.64 (``ce5bfd1168d8``); op: -16.57 (``ac78bdc492d6``)"
   DFFASRHQNx1, "``recovery_SETN``", operating point, grows, "+0.31 ps, ``SETN/recovery_rising/(!D * RESETN)`` at (5, 5) ps", "50: -12.46 (``669df23b9b7b``); 300: -12.21 (``2638f856e729``); 1000: -12.15 (``60c8bb606715``); op: -11.74 (``be053b72bff1``)"
   DFFASRHQNx1, "``removal_RESETN``", 300 ps, falls, "-0.11 ps, ``RESETN/removal_rising/(D * SETN)`` at (320, 5) ps", "50: 53.60 (``22bc0d68e9d8``); 300: 53.53 (``3f2216773bd9``); 1000: 53.49 (``63c6fda740b2``); op: 52.80 (``d3d63b0c0733``)"
   DFFASRHQNx1, "``removal_SETN``", 50 ps, falls, "-0.43 ps, ``SETN/removal_rising/(!D * RESETN)`` at (5, 5) ps", "50: 29.19 (``5782e72a6bb6``); 300: 29.00 (``f0bea62c313d``); 1000: 28.84 (``19593eac71a0``); 2000: 28.76 (``073a94f9ce8c``); op: 28.16 (``2bf565fe4b7a``)"
   DFFASRHQNx1, "``setup_D_fall``", operating point, flat, "-0.00 ps, ``D/setup_rising/(RESETN * SETN)/fall_constraint`` at (5, 5) ps", "50: 1.25 (``d13cdaee3752``); 300: 1.25 (``c99c6e0d09ed``); 1000: 1.25 (``5b46ded4bee6``); op: 1.25 (``2b4d3fd23b24``)"
   DFFASRHQNx1, "``setup_D_rise``", operating point, flat, "+0.01 ps, ``D/setup_rising/(RESETN * SETN)/rise_constraint`` at (40, 40) ps", "50: 14.74 (``1272c575bb2b``); 300: 14.74 (``7bca318b8879``); 1000: 14.75 (``1af2143aeda2``); op: 14.74 (``4d117371e145``)"
   DFFHQNx2, "``CLK_pulse_high_D0``", operating point, grows, "+0.29 ps, ``CLK/min_pulse_width/rise_constraint/!D`` at (5) ps", "50: 39.36 (``19453b5c59a6``); 300: 39.57 (``72994f4fe23a``); 1000: 39.65 (``0361c0539887``); op: 39.93 (``fa8c03a98998``)"
   DFFHQNx2, "``CLK_pulse_high_D1``", 50 ps, flat, "-0.05 ps, ``CLK/min_pulse_width/rise_constraint/D`` at (40) ps", "50: 58.27 (``48705f3e336b``); 300: 58.27 (``9563144262eb``); 1000: 58.23 (``02458a0ba27c``); op: 57.86 (``3c16208f23db``)"
   DFFHQNx2, "``CLK_pulse_low_D0``", 50 ps, flat, "+0.09 ps, ``CLK/min_pulse_width/fall_constraint/!D`` at (320) ps", "50: 87.91 (``2af9017cbb27``); 300: 87.94 (``b5e6a4bf1eb5``); 1000: 88.00 (``d4db425d498e``); op: 88.50 (``472d30bc167d``)"
   DFFHQNx2, "``CLK_pulse_low_D1``", 50 ps, flat, "-0.04 ps, ``CLK/min_pulse_width/fall_constraint/D`` at (40) ps", "50: 34.03 (``1ef2d7152a75``); 300: 34.01 (``ae7af721e895``); 1000: 33.99 (``80e918dc654c``); op: 33.98 (``179333e33950``)"
   DFFHQNx2, "``hold_static_D_fall``", 50 ps, falls, "-0.81 ps, ``D/hold_rising/fall_constraint/static`` at (320, 5) ps", "50: -36.53 (``214932649d84``); 300: -37.34 (``29e0844ea5da``); 1000: -37.34 (``d29690cdc724``); op: -33.99 (``58a05aa3c860``)"
   DFFHQNx2, "``hold_static_D_rise``", operating point, flat, "+0.03 ps, ``D/hold_rising/rise_constraint/static`` at (5, 5) ps", "50: -7.63 (``f084dd763407``); 300: -7.60 (``e77382e838dd``); 1000: -7.60 (``f68ce4f2e4b6``); op: -7.60 (``470e9a63aef1``)"
   DFFHQNx2, "``hold_toggle_D_fall``", 50 ps, falls, "-1.20 ps, ``D/hold_rising/fall_constraint/toggle`` at (320, 5) ps", "50: -9.48 (``4bc66bd162d7``); 300: -9.58 (``4e9b260d7225``); 1000: -9.77 (``8f89fe0168e4``); 2000: -9.91 (``b88eb412adcd``); 4000: -10.11 (``891129b1e2b6``); 8000: -10.33 (``9d3db3ed9d32``); 16000: -10.67 (``ea49ecf5b259``); op: -11.62 (``6736e18a70f0``)"
   DFFHQNx2, "``hold_toggle_D_rise``", 50 ps, falls, "-1.22 ps, ``D/hold_rising/rise_constraint/toggle`` at (40, 40) ps", "50: -4.36 (``8a9ac7822fc5``); 300: -4.73 (``270b6dd2849f``); 1000: -4.97 (``d38c88677507``); 2000: -5.09 (``85ef1bb2020f``); 4000: -5.24 (``0775155870a2``); 8000: -5.36 (``8b80e6d2653c``); 16000: -5.59 (``c552f83f75ed``); op: -5.83 (``a97a3d2bcf7c``)"
   DFFHQNx2, "``setup_D_fall``", 300 ps, grows, "+1.98 ps, ``D/setup_rising/fall_constraint`` at (5, 5) ps", "50: 0.43 (``367fd2373780``); 300: 2.40 (``14b254dabaca``); 1000: 2.41 (``c9d995a232a7``); op: 0.83 (``edef1054b21f``)"
   DFFHQNx2, "``setup_D_rise``", operating point, flat, "-0.01 ps, ``D/setup_rising/rise_constraint`` at (5, 5) ps", "50: 9.68 (``0aadb5e2e714``); 300: 9.65 (``6c1c900fadb3``); 1000: 9.67 (``2506cfcef48e``); op: 9.62 (``0078140f06ce``)"
   DHLx1, "``CLK_pulse_high_D0``", 50 ps, flat, "-0.09 ps, ``CLK/min_pulse_width/rise_constraint/!D`` at (320) ps", "50: 99.57 (``05150172567b``); 300: 99.53 (``e5ac9a0d5b7f``); 1000: 99.47 (``d6b495389690``); op: 98.37 (``ab515a1589a6``)"
   DHLx1, "``CLK_pulse_high_D1``", operating point, grows, "+0.18 ps, ``CLK/min_pulse_width/rise_constraint/D`` at (320) ps", "50: 82.52 (``a07ec23ea5ba``); 300: 82.60 (``b2d53b72bdc6``); 1000: 82.71 (``edf7e84f28b3``); op: 83.11 (``f5b87a76160e``)"
   DHLx1, "``hold_D_fall``", 50 ps, falls, "-1.06 ps, ``D/hold_falling/fall_constraint`` at (40, 40) ps", "50: 7.87 (``5ac9dff25094``); 300: 7.54 (``a238ad929b85``); 1000: 7.33 (``d917597a4e18``); 2000: 7.21 (``cd10c978c9db``); 4000: 7.09 (``a8f6342d6869``); 8000: 6.98 (``1ed9b635888f``); 16000: 6.80 (``beddfe4ad225``); op: 6.77 (``0e82bd62056e``)"
   DHLx1, "``hold_D_rise``", 50 ps, falls, "-1.34 ps, ``D/hold_falling/rise_constraint`` at (320, 320) ps", "50: 49.04 (``f645c5d37c77``); 300: 48.81 (``b54d4b3537de``); 1000: 48.52 (``c0e953504d39``); 2000: 48.36 (``b159911caca4``); 4000: 48.17 (``0cf50357b37f``); 8000: 47.99 (``160eb6769440``); 16000: 47.70 (``5bc4bedf0cfd``); op: 47.31 (``2fb7a079aea6``)"
   DHLx1, "``setup_D_fall``", operating point, grows, "+0.48 ps, ``D/setup_falling/fall_constraint`` at (5, 320) ps", "50: 23.25 (``2b30af9ddd6d``); 300: 22.62 (``e52d7ae53192``); 1000: 22.84 (``fc9cc5373caa``); 2000: 23.04 (``8eb321bf7e33``); 4000: 23.24 (``e34b0cd173c1``); 8000: 23.45 (``456e1f09294a``); 16000: 23.73 (``d1b2ae1c9aa7``); op: 23.95 (``f65a08d34414``)"
   DHLx1, "``setup_D_rise``", operating point, mixed, "+0.35 ps, ``D/setup_falling/rise_constraint`` at (5, 5) ps", "50: 2.55 (``1e0d85b74783``); 300: 2.82 (``bebd6b520c1c``); 1000: 2.90 (``843a8ec247f7``); op: 3.28 (``5833147f6fee``)"
   DLLx1, "``CLK_pulse_low_D0``", operating point, grows, "+0.17 ps, ``CLK/min_pulse_width/fall_constraint/!D`` at (5) ps", "50: 26.92 (``c92d2b620466``); 300: 27.01 (``4e774f0216ca``); 1000: 27.09 (``7a93f7273682``); op: 27.16 (``f863b1e03840``)"
   DLLx1, "``CLK_pulse_low_D1``", 50 ps, falls, "-0.11 ps, ``CLK/min_pulse_width/fall_constraint/D`` at (5) ps", "50: 24.04 (``f3c47500fab8``); 300: 23.98 (``98ed6950af51``); 1000: 23.93 (``46cc808853c2``); op: 23.75 (``f2fdba861167``)"
   DLLx1, "``hold_D_fall``", 50 ps, falls, "-0.44 ps, ``D/hold_rising/fall_constraint`` at (40, 40) ps", "50: 14.24 (``7618c7ed3f16``); 300: 14.04 (``852eb6626179``); 1000: 13.88 (``af19e5eb9e33``); 2000: 13.80 (``a2b0fd8ff7e7``); op: 13.39 (``b57a3c820b41``)"
   DLLx1, "``hold_D_rise``", 50 ps, falls, "-2.45 ps, ``D/hold_rising/rise_constraint`` at (320, 320) ps", "50: 19.68 (``8a328216af98``); 300: 19.14 (``3615fdde4fd1``); 1000: 18.61 (``3bafbb4b5644``); 2000: 18.30 (``c301d34f0589``); 4000: 17.95 (``538000284f7b``); 8000: 17.59 (``e43532ae0a45``); 16000: 17.22 (``5c64dc296fc7``); op: 16.32 (``609dcf1e79a7``)"
   DLLx1, "``setup_D_fall``", operating point, grows, "+0.39 ps, ``D/setup_rising/fall_constraint`` at (5, 5) ps", "50: 5.96 (``01ba017f5c52``); 300: 6.14 (``672da3d0a8c8``); 1000: 6.26 (``c9eb2c8a0cb3``); 2000: 6.35 (``f4d94cc55d8c``); op: 7.11 (``af622a553098``)"
   DLLx1, "``setup_D_rise``", operating point, grows, "+0.47 ps, ``D/setup_rising/rise_constraint`` at (40, 40) ps", "50: 18.15 (``412d17316876``); 300: 18.38 (``9ae8c3dcf22c``); 1000: 18.52 (``627681f813a5``); 2000: 18.62 (``86996bc135a9``); op: 19.03 (``eca96bffc874``)"
   ICGx2, "``CLK_pulse_high_ENA0SE1``", 50 ps, falls, "-0.16 ps, ``CLK/min_pulse_width/rise_constraint/(ENA) + (!ENA * SE)/ENA0SE1`` at (5) ps", "50: 22.06 (``a43e9877ad18``); 300: 21.91 (``51fef31eae5f``); 1000: 21.91 (``318b2e21d144``); op: 21.88 (``757f53674c7a``)"
   ICGx2, "``CLK_pulse_high_ENA1SE0``", 50 ps, falls, "-0.12 ps, ``CLK/min_pulse_width/rise_constraint/(ENA) + (!ENA * SE)/ENA1SE0`` at (5) ps", "50: 22.03 (``6eb1b6e08cb3``); 300: 21.91 (``a54ba810dcd9``); 1000: 21.91 (``10df088a534a``); op: 21.88 (``7efc7286888e``)"
   ICGx2, "``CLK_pulse_high_ENA1SE1``", operating point, flat, "-0.03 ps, ``CLK/min_pulse_width/rise_constraint/(ENA) + (!ENA * SE)/ENA1SE1`` at (5) ps", "50: 21.91 (``5cc1ac4f4ef3``); 300: 21.91 (``8e2ef9253c8e``); 1000: 21.88 (``82dd56d4c399``); op: 21.88 (``fb6a433544ff``)"
   ICGx2, "``CLK_pulse_low_disabled``", operating point, flat, "+0.02 ps, ``CLK/min_pulse_width/fall_constraint/(!ENA * !SE)`` at (5) ps", "50: 27.17 (``a86538d4dd1e``); 300: 27.18 (``7a85f8c9680f``); 1000: 27.19 (``cedc2a27edac``); op: 27.15 (``e7cc3c5d2e9b``)"
   ICGx2, "``CLK_pulse_low_enabled_ENA0SE1``", 1000 ps, grows, "+0.37 ps, ``CLK/min_pulse_width/fall_constraint/(ENA) + (!ENA * SE)/ENA0SE1`` at (320) ps", "50: 97.64 (``8b321b8ad3b5``); 300: 97.79 (``e4017e57b436``); 1000: 97.97 (``ae389a231b89``); 2000: 98.01 (``47bf1598f508``); op: 96.97 (``07a299099298``)"
   ICGx2, "``CLK_pulse_low_enabled_ENA1SE0``", 1000 ps, grows, "+0.39 ps, ``CLK/min_pulse_width/fall_constraint/(ENA) + (!ENA * SE)/ENA1SE0`` at (320) ps", "50: 97.62 (``ba543c19e4bd``); 300: 97.86 (``7709b3bff520``); 1000: 98.00 (``e4c3356236dd``); 2000: 98.01 (``a9ac0ec3d558``); op: 96.97 (``281eefd1ced8``)"
   ICGx2, "``CLK_pulse_low_enabled_ENA1SE1``", 1000 ps, grows, "+0.38 ps, ``CLK/min_pulse_width/fall_constraint/(ENA) + (!ENA * SE)/ENA1SE1`` at (320) ps", "50: 97.64 (``5ebe876e9af1``); 300: 97.80 (``b46d0a4e5de5``); 1000: 97.93 (``8a278bf80dc3``); 2000: 98.02 (``336708ef5930``); op: 96.95 (``91b34c381e40``)"
   ICGx2, "``hold_disabled_ENA_rise``", 300 ps, falls, "-1.98 ps, ``ENA/hold_rising/!SE/rise_constraint`` at (5, 5) ps", "50: -10.76 (``0cd8c96f0188``); 300: -12.65 (``467330e9f768``); 1000: -12.75 (``6f184b947f95``); op: -13.03 (``75b652a774fd``)"
   ICGx2, "``hold_disabled_SE_rise``", 300 ps, falls, "-2.38 ps, ``SE/hold_rising/!ENA/rise_constraint`` at (5, 5) ps", "50: -10.87 (``7f194c76615d``); 300: -13.08 (``6afb45557ccc``); 1000: -13.19 (``c8adbffcfb1b``); 2000: -13.25 (``cace4d27e2b9``); op: -13.47 (``fc044175d0ef``)"
   ICGx2, "``hold_enabled_ENA_fall``", 50 ps, falls, "-1.95 ps, ``ENA/hold_rising/!SE/fall_constraint`` at (5, 320) ps", "50: -17.85 (``1876344610e2``); 300: -18.41 (``24339b86ba8f``); 1000: -18.81 (``75d280fbd0ac``); 2000: -19.07 (``f1c1d903ce3f``); 4000: -19.31 (``ba449b7780fc``); 8000: -19.54 (``463fda7ed4a9``); 16000: -19.80 (``2d598ff10a45``); op: -20.44 (``2e8cefe47495``)"
   ICGx2, "``hold_enabled_SE_fall``", 50 ps, falls, "-2.06 ps, ``SE/hold_rising/!ENA/fall_constraint`` at (5, 320) ps", "50: -18.24 (``69c59eb1c5ab``); 300: -18.82 (``112cf01d230a``); 1000: -19.25 (``af8956b228df``); 2000: -19.52 (``0bb4d1cb6e0f``); 4000: -19.79 (``6851471e9cc5``); 8000: -20.04 (``0b1932773b07``); 16000: -20.30 (``e58ecba7a7f3``); op: -21.01 (``e4fa6722a15e``)"
   ICGx2, "``setup_disabled_ENA_fall``", operating point, grows, "+8.18 ps, ``ENA/setup_rising/!SE/fall_constraint`` at (5, 5) ps", "50: 31.98 (``5b6c87f09fd9``); 300: 39.42 (``6847360a738c``); 1000: 39.65 (``3e3c1d14a121``); 2000: 39.77 (``164d1f3ba6de``); 4000: 39.91 (``b8e9d40b6351``); 8000: 40.02 (``b6516f0af75b``); 16000: 40.17 (``ba70c04303f7``); op: 40.52 (``75bfe85b3dc9``)"
   ICGx2, "``setup_disabled_SE_fall``", operating point, grows, "+8.75 ps, ``SE/setup_rising/!ENA/fall_constraint`` at (5, 5) ps", "50: 31.94 (``b3e579cbe26b``); 300: 39.81 (``8b28a69fae19``); 1000: 40.08 (``a629d0f96be2``); 2000: 40.23 (``2ca6b5675eb6``); 4000: 40.38 (``607b3580e8ce``); 8000: 40.53 (``b578d3103d34``); 16000: 40.69 (``a8c67b52d047``); op: 41.07 (``cff6ad5b9c08``)"
   ICGx2, "``setup_enabled_ENA_rise``", operating point, grows, "+1.35 ps, ``ENA/setup_rising/!SE/rise_constraint`` at (320, 320) ps", "50: 129.85 (``0c33e9b7dd41``); 300: 130.06 (``ce753df0279f``); 1000: 130.33 (``4a6c842a5028``); 2000: 130.52 (``71b965472c1b``); 4000: 130.71 (``00f787eb495a``); 8000: 130.95 (``8f5ba0ff664e``); 16000: 131.19 (``cb0020f238ba``); op: 131.68 (``949c2052f467``)"
   ICGx2, "``setup_enabled_SE_rise``", operating point, grows, "+1.31 ps, ``SE/setup_rising/!ENA/rise_constraint`` at (320, 320) ps", "50: 133.68 (``65df843d0eea``); 300: 133.89 (``f6bb013549cc``); 1000: 134.15 (``a11db2970322``); 2000: 134.34 (``2778bf186800``); 4000: 134.57 (``ffc63ea38c9f``); 8000: 134.75 (``27de386aacbc``); 16000: 134.99 (``5dba001a4625``); op: 135.47 (``0189302298ef``)"
   SDFHx1, "``CLK_pulse_high_D0SE0SI0``", operating point, grows, "+0.33 ps, ``CLK/min_pulse_width/rise_constraint/(D * SE * !SI) + (!D * SE * !SI) + (!D * !SE)/D0SE0SI0`` at (5) ps", "50: 32.11 (``bb1ac63933e6``); 300: 32.23 (``09a27880c3e7``); 1000: 32.35 (``e5fdde2a8ea1``); 2000: 32.44 (``2737b26d45c8``); op: 32.91 (``30d6653c731e``)"
   SDFHx1, "``CLK_pulse_high_D0SE0SI1``", 1000 ps, grows, "+0.40 ps, ``CLK/min_pulse_width/rise_constraint/(D * SE * !SI) + (!D * SE * !SI) + (!D * !SE)/D0SE0SI1`` at (5) ps", "50: 32.01 (``489cbbc7b8cd``); 300: 32.19 (``28fe574d4380``); 1000: 32.33 (``0822395887c0``); 2000: 32.41 (``40a974845976``); op: 32.90 (``3b5c5ff68ee1``)"
   SDFHx1, "``CLK_pulse_high_D0SE1SI0``", operating point, grows, "+0.38 ps, ``CLK/min_pulse_width/rise_constraint/(D * SE * !SI) + (!D * SE * !SI) + (!D * !SE)/D0SE1SI0`` at (5) ps", "50: 32.03 (``785cc1289034``); 300: 32.20 (``24ff08fb5544``); 1000: 32.33 (``cb78c707596f``); 2000: 32.41 (``f574fc3ba33c``); op: 32.89 (``7d69d34f8459``)"
   SDFHx1, "``CLK_pulse_high_D0SE1SI1``", 50 ps, falls, "-0.16 ps, ``CLK/min_pulse_width/rise_constraint/(D * SE * SI) + (D * !SE) + (!D * SE * SI)/D0SE1SI1`` at (5) ps", "50: 46.91 (``96c691a140d1``); 300: 46.81 (``a20fb3eb4e85``); 1000: 46.75 (``4b9173b78a8e``); op: 46.40 (``b219fa2235cf``)"
   SDFHx1, "``CLK_pulse_high_D1SE0SI0``", 50 ps, falls, "-0.33 ps, ``CLK/min_pulse_width/rise_constraint/(D * SE * SI) + (D * !SE) + (!D * SE * SI)/D1SE0SI0`` at (5) ps", "50: 47.08 (``fdff77ce2333``); 300: 46.81 (``47b1ea22aa7d``); 1000: 46.75 (``e741448c167d``); op: 46.39 (``9933d5305654``)"
   SDFHx1, "``CLK_pulse_high_D1SE0SI1``", 50 ps, falls, "-0.29 ps, ``CLK/min_pulse_width/rise_constraint/(D * SE * SI) + (D * !SE) + (!D * SE * SI)/D1SE0SI1`` at (5) ps", "50: 47.08 (``a54a7ec34ea4``); 300: 46.85 (``a10d19cab152``); 1000: 46.79 (``c699f8bce663``); op: 46.43 (``54ec165c0c71``)"
   SDFHx1, "``CLK_pulse_high_D1SE1SI0``", operating point, grows, "+0.34 ps, ``CLK/min_pulse_width/rise_constraint/(D * SE * !SI) + (!D * SE * !SI) + (!D * !SE)/D1SE1SI0`` at (5) ps", "50: 32.08 (``2191c2cb4b1e``); 300: 32.22 (``b81a1358410e``); 1000: 32.35 (``15821d65039f``); 2000: 32.42 (``7837f908f6d1``); op: 32.90 (``adf98cb4f0e5``)"
   SDFHx1, "``CLK_pulse_high_D1SE1SI1``", 50 ps, falls, "-0.12 ps, ``CLK/min_pulse_width/rise_constraint/(D * SE * SI) + (D * !SE) + (!D * SE * SI)/D1SE1SI1`` at (5) ps", "50: 46.90 (``2c9e025165d4``); 300: 46.83 (``d2db0d3d1045``); 1000: 46.78 (``26a571228838``); op: 46.43 (``b648c7f6a29b``)"
   SDFHx1, "``CLK_pulse_low_D0SE0SI0``", 50 ps, flat, "+0.09 ps, ``CLK/min_pulse_width/fall_constraint/(D * SE * !SI) + (!D * SE * !SI) + (!D * !SE)/D0SE0SI0`` at (320) ps", "50: 89.91 (``b8e3024cc04a``); 300: 89.94 (``5ef9708913d8``); 1000: 90.00 (``490ee4d1cb11``); op: 90.19 (``488c123bf1ac``)"
   SDFHx1, "``CLK_pulse_low_D0SE0SI1``", 50 ps, flat, "+0.03 ps, ``CLK/min_pulse_width/fall_constraint/(D * SE * !SI) + (!D * SE * !SI) + (!D * !SE)/D0SE0SI1`` at (320) ps", "50: 90.64 (``43d651cd1acc``); 300: 90.64 (``eb76dec3a58c``); 1000: 90.67 (``6ddbd45d97a8``); op: 90.69 (``07a014de7416``)"
   SDFHx1, "``CLK_pulse_low_D0SE1SI0``", 50 ps, flat, "+0.09 ps, ``CLK/min_pulse_width/fall_constraint/(D * SE * !SI) + (!D * SE * !SI) + (!D * !SE)/D0SE1SI0`` at (320) ps", "50: 89.94 (``ee9751520965``); 300: 89.97 (``28f9315d210b``); 1000: 90.04 (``f696536dbe92``); op: 90.23 (``15a3f10cfff1``)"
   SDFHx1, "``CLK_pulse_low_D0SE1SI1``", 50 ps, falls, "-1.03 ps, ``CLK/min_pulse_width/fall_constraint/(D * SE * SI) + (D * !SE) + (!D * SE * SI)/D0SE1SI1`` at (40) ps", "50: 37.31 (``b12b0759e282``); 300: 37.18 (``8d8d697ae55d``); 1000: 36.97 (``80ab82820132``); 2000: 36.81 (``85bd8ed6d7ae``); 4000: 36.62 (``2cb82c485918``); 8000: 36.44 (``7062d0cc9296``); 16000: 36.28 (``5b61b7653e4b``); op: 35.76 (``ea21063d7247``)"
   SDFHx1, "``CLK_pulse_low_D1SE0SI0``", 50 ps, flat, "+0.08 ps, ``CLK/min_pulse_width/fall_constraint/(D * SE * SI) + (D * !SE) + (!D * SE * SI)/D1SE0SI0`` at (5) ps", "50: 33.62 (``8bd00f3d33cb``); 300: 33.68 (``fc5be11072e4``); 1000: 33.70 (``e88cd6ad171d``); op: 32.69 (``e3ef7df67e8e``)"
   SDFHx1, "``CLK_pulse_low_D1SE0SI1``", 50 ps, flat, "+0.07 ps, ``CLK/min_pulse_width/fall_constraint/(D * SE * SI) + (D * !SE) + (!D * SE * SI)/D1SE0SI1`` at (5) ps", "50: 32.42 (``0c9f138e75b7``); 300: 32.45 (``1563b6e336b8``); 1000: 32.49 (``c851ed5df26d``); op: 31.49 (``c141b293c5aa``)"
   SDFHx1, "``CLK_pulse_low_D1SE1SI0``", 50 ps, flat, "-0.00 ps, ``CLK/min_pulse_width/fall_constraint/(D * SE * !SI) + (!D * SE * !SI) + (!D * !SE)/D1SE1SI0`` at (40) ps", "50: 38.08 (``8988b05e1e24``); 300: 38.08 (``2c1e48f0b7c5``); 1000: 38.07 (``d4e2646bdc95``); op: 38.33 (``68bdbe7eb40d``)"
   SDFHx1, "``CLK_pulse_low_D1SE1SI1``", 50 ps, falls, "-1.03 ps, ``CLK/min_pulse_width/fall_constraint/(D * SE * SI) + (D * !SE) + (!D * SE * SI)/D1SE1SI1`` at (40) ps", "50: 37.24 (``7c2d3e7a7d54``); 300: 37.12 (``2c93e0f650e2``); 1000: 36.92 (``d206e4f0a326``); 2000: 36.77 (``bc94e2c21796``); 4000: 36.57 (``a162cc4dbeb7``); 8000: 36.41 (``6ad009f8b15a``); 16000: 36.21 (``93e226fcbea9``); op: 35.75 (``c67f9043204e``)"
   SDFHx1, "``hold_static_D_fall_SI0``", 50 ps, falls, "-3.03 ps, ``D/hold_rising/(!SE * !SI)/fall_constraint/static`` at (320, 5) ps", "50: -40.76 (``d056f5798f7c``); 300: -41.32 (``156738dcc71f``); 1000: -41.89 (``3c0414cb8146``); 2000: -42.34 (``71bb48e4fe4a``); 4000: -42.80 (``7949aa1baadf``); 8000: -43.30 (``318af4c1081a``); 16000: -43.80 (``6a0f2fc5ef82``); op: -45.69 (``82c4acea777d``)"
   SDFHx1, "``hold_static_D_fall_SI1``", 50 ps, falls, "-3.17 ps, ``D/hold_rising/(!SE * SI)/fall_constraint/static`` at (40, 40) ps", "50: -2.16 (``c26e91a7c6c6``); 300: -3.30 (``16d798758478``); 1000: -3.94 (``5ecdc9a0c596``); 2000: -4.26 (``86da7d08df60``); 4000: -4.63 (``9d3bf1ee071c``); 8000: -4.96 (``a25a7b05d9f6``); 16000: -5.33 (``e5860e081740``); op: -6.47 (``0f352d29558f``)"
   SDFHx1, "``hold_static_D_rise_SI0``", 50 ps, falls, "-0.49 ps, ``D/hold_rising/(!SE * !SI)/rise_constraint/static`` at (5, 5) ps", "50: -17.17 (``60caa6e3142d``); 300: -17.66 (``6f5553d9997b``); 1000: -17.66 (``89a95ff8451c``); op: -17.63 (``4610c481404e``)"
   SDFHx1, "``hold_static_D_rise_SI1``", operating point, flat, "+0.10 ps, ``D/hold_rising/(!SE * SI)/rise_constraint/static`` at (5, 320) ps", "50: 2.07 (``936c785992d9``); 300: 2.13 (``a4062f881a43``); 1000: 2.16 (``1884ceb8074a``); op: 2.67 (``33724dd107ea``)"
   SDFHx1, "``hold_static_SE_fall_D0SI1``", 50 ps, falls, "-9.01 ps, ``SE/hold_rising/(!D * SI)/fall_constraint/static`` at (320, 5) ps", "50: -42.18 (``b799d4a85165``); 300: -51.18 (``98166de9c5fc``); 1000: -51.18 (``5c3f6062164b``); op: -47.16 (``602d95cc5683``)"
   SDFHx1, "``hold_static_SE_fall_D1SI0``", 50 ps, falls, "-0.14 ps, ``SE/hold_rising/(D * !SI)/fall_constraint/static`` at (320, 5) ps", "50: -88.26 (``4dec7cc7f1f0``); 300: -88.32 (``552d321c4f59``); 1000: -88.39 (``dd783d6fbfe7``); op: -88.71 (``093d9a7251e0``)"
   SDFHx1, "``hold_static_SE_rise_D0SI1``", operating point, grows, "+0.12 ps, ``SE/hold_rising/(!D * SI)/rise_constraint/static`` at (5, 320) ps", "50: 5.88 (``71fbc6564aa8``); 300: 5.94 (``0137751cfd08``); 1000: 6.00 (``fadd1e9245d1``); op: 6.50 (``f305939b2cac``)"
   SDFHx1, "``hold_static_SE_rise_D1SI0``", 50 ps, falls, "-3.21 ps, ``SE/hold_rising/(D * !SI)/rise_constraint/static`` at (5, 5) ps", "50: -16.14 (``36039e3dd858``); 300: -17.53 (``6cc027b7c92b``); 1000: -18.06 (``e441a60c2437``); 2000: -18.36 (``5f620b367354``); 4000: -18.66 (``1f80de67abb5``); 8000: -19.00 (``242802b90a49``); 16000: -19.35 (``ba2d61eb971e``); op: -20.54 (``63bc69f6e438``)"
   SDFHx1, "``hold_static_SI_fall_D0``", 50 ps, falls, "-3.65 ps, ``SI/hold_rising/(!D * SE)/fall_constraint/static`` at (320, 5) ps", "50: -42.15 (``582168c116c1``); 300: -45.80 (``30305518bc45``); 1000: -45.80 (``960109c1e4a1``); op: -42.34 (``7605d1fcd75d``)"
   SDFHx1, "``hold_static_SI_fall_D1``", operating point, flat, "-0.02 ps, ``SI/hold_rising/(D * SE)/fall_constraint/static`` at (5, 5) ps", "50: -8.42 (``ff128e32641b``); 300: -8.44 (``a81c44a8110c``); 1000: -8.44 (``ac2ad685178b``); op: -6.07 (``da41d9875e8d``)"
   SDFHx1, "``hold_static_SI_rise_D0``", 50 ps, flat, "+0.07 ps, ``SI/hold_rising/(!D * SE)/rise_constraint/static`` at (5, 320) ps", "50: 8.03 (``9c837b6dfb20``); 300: 8.06 (``74fd6fa4c958``); 1000: 8.10 (``67fa93277d07``); op: 7.98 (``85c396057df2``)"
   SDFHx1, "``hold_static_SI_rise_D1``", 50 ps, grows, "+0.10 ps, ``SI/hold_rising/(D * SE)/rise_constraint/static`` at (5, 320) ps", "50: 6.49 (``7d4003c7fc06``); 300: 6.52 (``e4acb5be5078``); 1000: 6.59 (``7af3d0e3f4d1``); op: 6.44 (``4beb29b08786``)"
   SDFHx1, "``hold_toggle_D_fall_SI0``", 50 ps, falls, "-4.46 ps, ``D/hold_rising/(!SE * !SI)/fall_constraint/toggle`` at (320, 5) ps", "50: -18.28 (``e6bf66a968b2``); 300: -18.76 (``c6186d005e83``); 1000: -19.70 (``8e5a5dbbff30``); 2000: -20.36 (``98be45f093cb``); 4000: -21.11 (``2b06135b7c71``); 8000: -21.87 (``17483a598764``); 16000: -22.74 (``08e8ffdc5602``); op: -25.59 (``f4705d1ea19e``)"
   SDFHx1, "``hold_toggle_D_fall_SI1``", 50 ps, falls, "-4.45 ps, ``D/hold_rising/(!SE * SI)/fall_constraint/toggle`` at (320, 5) ps", "50: -18.55 (``4143854ebfce``); 300: -19.05 (``20aaf4e8c684``); 1000: -20.00 (``84ba86f924d8``); 2000: -20.67 (``79e48163a48a``); 4000: -21.45 (``37c49a09ee62``); 8000: -22.24 (``318b64328ca1``); 16000: -23.01 (``9ae42dfd3245``); op: -26.00 (``3372b6380cd1``)"
   SDFHx1, "``hold_toggle_D_rise_SI0``", 50 ps, falls, "-0.32 ps, ``D/hold_rising/(!SE * !SI)/rise_constraint/toggle`` at (5, 320) ps", "50: 5.40 (``38f92782d526``); 300: 5.30 (``71d258bb5275``); 1000: 5.16 (``ef323245bc6a``); 2000: 5.08 (``ce8ba57208d5``); op: 4.61 (``eb8871926996``)"
   SDFHx1, "``hold_toggle_D_rise_SI1``", 50 ps, falls, "-0.63 ps, ``D/hold_rising/(!SE * SI)/rise_constraint/toggle`` at (5, 320) ps", "50: 5.62 (``772caa74a7c6``); 300: 5.48 (``67edcb9887c0``); 1000: 5.31 (``fbb7c064bc4c``); 2000: 5.19 (``7964d78f051e``); 4000: 5.08 (``b7ec496cc34c``); 8000: 4.99 (``9d0b829693e1``); op: 4.66 (``51d5781b916e``)"
   SDFHx1, "``hold_toggle_SE_fall_D0SI1``", 50 ps, falls, "-2.40 ps, ``SE/hold_rising/(!D * SI)/fall_constraint/toggle`` at (40, 40) ps", "50: 9.57 (``f95360b867b9``); 300: 8.83 (``0802ca5d5eb7``); 1000: 8.34 (``55caa4080cce``); 2000: 8.07 (``66ee05bfe0e0``); 4000: 7.75 (``20643aaaa316``); 8000: 7.47 (``4bcb4841fe2f``); 16000: 7.17 (``450d90656109``); op: 6.34 (``1d88a92f3783``)"
   SDFHx1, "``hold_toggle_SE_fall_D1SI0``", 50 ps, falls, "-0.16 ps, ``SE/hold_rising/(D * !SI)/fall_constraint/toggle`` at (320, 5) ps", "50: -83.02 (``3e021a034ab9``); 300: -83.08 (``8773f04fea18``); 1000: -83.17 (``b78381daa1e1``); op: -83.74 (``f4808ec278d9``)"
   SDFHx1, "``hold_toggle_SE_rise_D0SI1``", 50 ps, falls, "-0.74 ps, ``SE/hold_rising/(!D * SI)/rise_constraint/toggle`` at (40, 40) ps", "50: -9.15 (``a588fdfbea35``); 300: -9.43 (``9061ff15f9de``); 1000: -9.58 (``cefa3d1b1503``); 2000: -9.69 (``8146f64eebad``); 4000: -9.80 (``a61f739d5c3b``); 8000: -9.89 (``a5169774a5bf``); op: -10.16 (``d3adb2619e2a``)"
   SDFHx1, "``hold_toggle_SE_rise_D1SI0``", 50 ps, falls, "-2.96 ps, ``SE/hold_rising/(D * !SI)/rise_constraint/toggle`` at (5, 5) ps", "50: -7.87 (``90ccefa2efe6``); 300: -8.92 (``2a4e1a72d55b``); 1000: -9.46 (``f10ba536d2cd``); 2000: -9.84 (``c25e9807fd1e``); 4000: -10.16 (``aed4024b5b11``); 8000: -10.49 (``bde1936fb1f0``); 16000: -10.84 (``6913c234504e``); op: -11.97 (``378f87e51391``)"
   SDFHx1, "``hold_toggle_SI_fall_D0``", 50 ps, falls, "-2.39 ps, ``SI/hold_rising/(!D * SE)/fall_constraint/toggle`` at (40, 40) ps", "50: 9.06 (``e24ccd7940e3``); 300: 8.29 (``d8793bad2eb9``); 1000: 7.77 (``468949464ec6``); 2000: 7.48 (``b175a30bab68``); 4000: 7.18 (``8dfde75fc849``); 8000: 6.89 (``c0704cbdde79``); 16000: 6.67 (``59a60261d449``); op: 5.79 (``1741fa88657f``)"
   SDFHx1, "``hold_toggle_SI_fall_D1``", 50 ps, falls, "-2.31 ps, ``SI/hold_rising/(D * SE)/fall_constraint/toggle`` at (40, 40) ps", "50: 6.72 (``2b9983993378``); 300: 6.17 (``df88fc19f5bb``); 1000: 5.67 (``1116ac4920df``); 2000: 5.38 (``c459bf697b11``); 4000: 5.06 (``d8cc64a8acd7``); 8000: 4.76 (``cc0cf13c667a``); 16000: 4.41 (``e7e1b667ca4d``); op: 3.59 (``d126462e1c98``)"
   SDFHx1, "``hold_toggle_SI_rise_D0``", 50 ps, falls, "-0.53 ps, ``SI/hold_rising/(!D * SE)/rise_constraint/toggle`` at (5, 320) ps", "50: 10.86 (``6d3aee632382``); 300: 10.75 (``b5273204e132``); 1000: 10.63 (``2ff3d9987312``); 2000: 10.53 (``8835c387c216``); 4000: 10.42 (``43fb643b1ecd``); 8000: 10.33 (``08958cb38da6``); op: 10.12 (``edb5e1ff33a5``)"
   SDFHx1, "``hold_toggle_SI_rise_D1``", 50 ps, flat, "-0.09 ps, ``SI/hold_rising/(D * SE)/rise_constraint/toggle`` at (320, 5) ps", "50: -43.87 (``d891b030fb3b``); 300: -43.91 (``93061477016a``); 1000: -43.96 (``d49430db9b8c``); op: -44.36 (``8ae40c1333b5``)"
   SDFHx1, "``setup_D_fall_SI0``", operating point, grows, "+2.71 ps, ``D/setup_rising/(!SE * !SI)/fall_constraint`` at (40, 40) ps", "50: 3.38 (``d0e68c3cb526``); 300: 4.43 (``c885cc0cfa4c``); 1000: 4.93 (``734420718ea7``); 2000: 5.22 (``1dd503182292``); 4000: 5.52 (``8b238e561052``); 8000: 5.81 (``7c0103d62756``); 16000: 6.09 (``183763f914b6``); op: 7.09 (``c6acb9d0730c``)"
   SDFHx1, "``setup_D_fall_SI1``", operating point, grows, "+3.15 ps, ``D/setup_rising/(!SE * SI)/fall_constraint`` at (40, 40) ps", "50: 6.51 (``a0ea29ead941``); 300: 7.64 (``5ad72650bffd``); 1000: 8.26 (``a4027afe2a05``); 2000: 8.61 (``5bfea0a69a45``); 4000: 8.96 (``a2dca5228e34``); 8000: 9.31 (``3f0c2b4525b3``); 16000: 9.66 (``181e8c1c12de``); op: 10.87 (``a5dee7869991``)"
   SDFHx1, "``setup_D_rise_SI0``", operating point, flat, "+0.04 ps, ``D/setup_rising/(!SE * !SI)/rise_constraint`` at (5, 5) ps", "50: 22.30 (``95f57dd72859``); 300: 22.34 (``5c4ba9771184``); 1000: 22.34 (``35e7fdce53ce``); op: 22.26 (``123be61fe2c4``)"
   SDFHx1, "``setup_D_rise_SI1``", 50 ps, flat, "-0.10 ps, ``D/setup_rising/(!SE * SI)/rise_constraint`` at (5, 320) ps", "50: -1.40 (``e5cb36158791``); 300: -1.45 (``ad2509f3b379``); 1000: -1.50 (``661fa80509cf``); op: -1.97 (``6acd5385e9a9``)"
   SDFHx1, "``setup_SE_fall_D0SI1``", 300 ps, grows, "+0.23 ps, ``SE/setup_rising/(!D * SI)/fall_constraint`` at (5, 5) ps", "50: 11.06 (``b7782cdac72f``); 300: 11.29 (``f3d1810cddd3``); 1000: 11.29 (``ab905e4022ef``); op: 8.80 (``8b992d5c607c``)"
   SDFHx1, "``setup_SE_fall_D1SI0``", operating point, grows, "+0.14 ps, ``SE/setup_rising/(D * !SI)/fall_constraint`` at (320, 5) ps", "50: 93.10 (``5c8e207d6ca4``); 300: 93.15 (``c069d3f8a6bc``); 1000: 93.23 (``253d5c2d84cd``); op: 93.51 (``52a444a9d88c``)"
   SDFHx1, "``setup_SE_rise_D0SI1``", 50 ps, falls, "-0.12 ps, ``SE/setup_rising/(!D * SI)/rise_constraint`` at (5, 320) ps", "50: -5.26 (``427417b4b65a``); 300: -5.31 (``d1375ab83485``); 1000: -5.38 (``8091046dc908``); op: -5.85 (``31f74ae62a75``)"
   SDFHx1, "``setup_SE_rise_D1SI0``", operating point, grows, "+2.98 ps, ``SE/setup_rising/(D * !SI)/rise_constraint`` at (5, 5) ps", "50: 22.31 (``314fbfd9b780``); 300: 23.37 (``985f1a205afa``); 1000: 23.93 (``5e656609132f``); 2000: 24.27 (``760fd94c9a1e``); 4000: 24.61 (``a519aa22728b``); 8000: 24.96 (``7bd3b68c25b3``); 16000: 25.29 (``4798a9592498``); op: 26.59 (``cdab8d3b3c96``)"
   SDFHx1, "``setup_SI_fall_D0``", 300 ps, grows, "+0.22 ps, ``SI/setup_rising/(!D * SE)/fall_constraint`` at (5, 5) ps", "50: 7.67 (``926831b22661``); 300: 7.89 (``d4685bc2b641``); 1000: 7.89 (``1847dc443b2a``); op: 6.01 (``cb0f049e8cd7``)"
   SDFHx1, "``setup_SI_fall_D1``", 50 ps, flat, "+0.01 ps, ``SI/setup_rising/(D * SE)/fall_constraint`` at (5, 5) ps", "50: 14.70 (``838a5ca8d751``); 300: 14.71 (``af45d0890ed8``); 1000: 14.71 (``045a581a003d``); op: 12.20 (``d8c47bdce7f3``)"
   SDFHx1, "``setup_SI_rise_D0``", operating point, flat, "-0.08 ps, ``SI/setup_rising/(!D * SE)/rise_constraint`` at (5, 320) ps", "50: -7.36 (``3a1cc88c4e91``); 300: -7.39 (``08f4f8a34ab0``); 1000: -7.44 (``305b98b550d3``); op: -7.31 (``cc4d61a4c186``)"
   SDFHx1, "``setup_SI_rise_D1``", operating point, flat, "-0.10 ps, ``SI/setup_rising/(D * SE)/rise_constraint`` at (5, 320) ps", "50: -5.81 (``1a32e1f520f5``); 300: -5.85 (``6fbfe9207f82``); 1000: -5.91 (``b2a811646ba4``); op: -5.77 (``d48e2d2e1d3f``)"

The largest effects are where the architecture expected them. SDFHx1's static SE fall hold under ``(!D * SI)`` falls by 9.01 ps from 50 to 16,000 ps at (320, 5) ps, and its toggling D fall holds by 4.46 ps at the same point; its D fall setup under ``(!SE * SI)`` grows by 3.15 ps at (40, 40) ps and its SE rise setup under ``(D * !SI)`` by 2.99 ps at (5, 5) ps, with their operating points up to 1.87 and 1.67 ps higher still. ICGx2's disabled setups grow by 8.18 and 8.75 ps at (5, 5) ps, almost all of it between 50 and 300 ps. Twenty-three classes move by no more than 0.1 ps at every entry.

Six searches were undecided, all at 50 ps: DFFASRHQNx1's RESETN removal at (5, 5), (40, 40), (320, 320) and (5, 320) ps, whose verdict stays a failure over the search's 12 outward steps because QN is still rising from the prelude's asserting edge when the clock comes (review row R68), and ICGx2's disabled ENA and SE holds at (320, 320) ps, whose boundaries lie where the change would start before the prelude ends on the parked run's axis (review rows R66 and R71). No run at a long history lost its step: a run that loses it inside its window is made again at half the ``tmax`` (review row R17).

Clock histories
---------------

No prelude above ends with a clock edge at the check's own levels, as in a cell whose clock runs: DFFASRHQNx1 sets its stored state with SETN or RESETN, DFFHQNx2 and SDFHx1 capture through the first data levels that give it and move the pins back, and a latch's setup and hold start open from time zero. The clock history study (``umpire-sheets clock-history``) adds, for every class, the history in which the clock sets the state. The run starts from the operating point of the check's own levels with the clock at its other level and the stored value held on every loop closed there (a flip-flop with CLK high, a latch and the clock gate closed), the limit of a clock that has rested in its long phase until every node has settled. The clock then returns with a 5 ps edge, and the check's first edge comes 50, 300 or 1,000 ps later. Where the return itself captures or closes (a flip-flop's low clock pulse, a latch's or the clock gate's pulse that starts closed), the data or enable pins rest at the fewest levels that store the value and return after the clock; a recovery or removal rests released and asserts its pin last (``doc/method.rst``, section Stimulus). A clock edge that merely repeats a capture moves nodes that only leakage then restores: after one capture pulse at the check's levels the clocked gate (``doc/method.rst``, section Accuracy gates) found DFFASRHQNx1's D fall setup under ``(RESETN * SETN)`` at (20, 20) ps at 2.72 ps (run ``dcf670fa86ea``), 2.46 ps above version 0.6.1, which built it from the operating point.

The study searches the same entries as the history study, at the same points and to the same 0.05 ps bracket, hinted with the committed value: once at the history ``lib/history.toml`` gives the class and once at each of the three clock histories. A clock history at which no offset passes, or whose verdict stays the same over the search's 12 outward steps, is undecided and left out of the class's means. For each class it takes the mean of its entries at each clock history decided at every entry, and the clock history chosen is the shortest whose mean lies within 0.1 ps of the largest, since the values still creep from 300 to 1,000 ps (SDFHx1's D fall setup under ``(!SE * SI)`` at (5, 5) ps: 14.31, 16.09 and 16.55 ps) and every 1,000 ps of history lengthens every run of the class. The class is built at that clock history where its mean lies more than 0.1 ps above the mean of the same entries at its own history, and ``lib/clock.toml`` lists it; every other class keeps its own history, and the file names it in a comment with both means.

The study ran as ``umpire-sheets clock-history --jobs 8`` on the six cells of ``lib/cells.txt`` at TT, after the history study's rule file above, with the committed version 0.6.2 values as first guesses: 1,828 searches on 457 entries in one round, all taken from the run cache in 18 s. The searches at each class's own history are the history study's own, and the searches at the clock histories had been run into the same cache, as the same jobs, while the history study ran. Its rows are ``build/study/clock.csv``. Fourteen searches were undecided, all at 50 ps: DFFASRHQNx1's RESETN removal at four points, as at its own 50 ps history (review row R68), ICGx2's disabled ENA and SE setups at four points each, whose verdict stays a failure over the search's 12 outward steps, and its disabled ENA and SE holds at (320, 320) ps, whose boundary lies where the change would start before the clock returns.

Of the 107 classes, 33 are built at a clock history: 24 at 50 ps, 3 at 300 ps and 6 at 1,000 ps. They are ten setups (the D fall setups of the three flip-flops, SDFHx1's in both its states, its SE fall setup under ``(!D * SI)`` and SE rise setup under ``(D * !SI)``, DLLx1's D fall and DHLx1's D rise setups, and ICGx2's enabled ENA and SE setups), 20 flip-flop hold classes (3 of DFFASRHQNx1, 2 of DFFHQNx2, 15 of SDFHx1) and three low clock pulses (DFFASRHQNx1's with D high and SDFHx1's with D and SE high). No recovery, removal, latch hold, clock-gate hold or clock-gate pulse class moves. SDFHx1's SE fall setup under ``(!D * SI)`` is built at 1,000 ps, where its mean lies 0.16 ps above its own 300 ps history, while the same setup under ``(D * !SI)`` keeps the operating point, 0.54 ps above its largest clock mean. Against the entries at their own history, the clocked classes' means rise by 0.11 to 3.96 ps, and single entries move by -0.53 to +5.60 ps. The table gives each clocked class with the entry that rises most.

.. csv-table::
   :header: "Cell", "Class", "Built at", "Own history", "Mean of the studied entries in ps: own; clock at 50, 300, 1000 ps", "Largest rise at an entry: table and point, own value and clock value in ps, with their passing runs"
   :widths: 10 16 8 10 24 32

   DFFASRHQNx1, "``CLK_pulse_low_D1``", clock 50 ps, operating point, "53.51; 53.99, 53.96, 53.93", "``CLK/min_pulse_width/fall_constraint/(D * RESETN * SETN)`` at (5) ps: 26.48 (``22550998da1a``) and 27.59 (``04f71384570d``), +1.11"
   DFFASRHQNx1, "``hold_static_D_rise``", clock 50 ps, operating point, "-13.76; -12.89, -13.19, -13.35", "``D/hold_rising/(RESETN * SETN)/rise_constraint/static`` at (5, 320) ps: 12.02 (``25e5502eca00``) and 13.47 (``b6fdd0130763``), +1.45"
   DFFASRHQNx1, "``hold_toggle_D_fall``", clock 50 ps, 50 ps, "25.85; 26.10, 25.84, 25.71", "``D/hold_rising/(RESETN * SETN)/fall_constraint/toggle`` at (40, 40) ps: 16.45 (``f7759a6a3580``) and 17.12 (``b318f050b039``), +0.67"
   DFFASRHQNx1, "``hold_toggle_D_rise``", clock 50 ps, 50 ps, "-10.33; -9.04, -9.47, -9.64", "``D/hold_rising/(RESETN * SETN)/rise_constraint/toggle`` at (5, 5) ps: -7.06 (``ba04c1def11b``) and -5.46 (``73785f77fc8a``), +1.59"
   DFFASRHQNx1, "``setup_D_fall``", clock 300 ps, operating point, "-5.26; -1.37, -1.30, -1.26", "``D/setup_rising/(RESETN * SETN)/fall_constraint`` at (320, 320) ps: -17.16 (``c5df1bdcf4b9``) and -11.55 (``431a9d98d27e``), +5.60"
   DFFHQNx2, "``hold_static_D_rise``", clock 50 ps, operating point, "-10.52; -9.48, -9.73, -9.88", "``D/hold_rising/rise_constraint/static`` at (5, 320) ps: 12.19 (``49e72768b5d7``) and 13.69 (``95cb67329032``), +1.50"
   DFFHQNx2, "``hold_toggle_D_rise``", clock 50 ps, 50 ps, "-4.86; -4.75, -5.05, -5.22", "``D/hold_rising/rise_constraint/toggle`` at (5, 5) ps: -3.79 (``842e9fa1fe4a``) and -3.47 (``32f9a218a0b1``), +0.32"
   DFFHQNx2, "``setup_D_fall``", clock 300 ps, 300 ps, "-3.53; -2.77, -2.66, -2.62", "``D/setup_rising/fall_constraint`` at (320, 320) ps: -14.53 (``c07ad6ae27eb``) and -13.24 (``7639ab2fa1b9``), +1.29"
   DHLx1, "``setup_D_rise``", clock 50 ps, operating point, "-2.21; -2.09, -2.04, -1.99", "``D/setup_falling/rise_constraint`` at (320, 320) ps: -12.40 (``88f575f77e9c``) and -12.09 (``563b720097d7``), +0.31"
   DLLx1, "``setup_D_fall``", clock 50 ps, operating point, "5.38; 7.94, 7.99, 8.03", "``D/setup_rising/fall_constraint`` at (320, 5) ps: 49.58 (``933eafd9eb90``) and 53.67 (``95eb32048ebd``), +4.09"
   ICGx2, "``setup_enabled_ENA_rise``", clock 1000 ps, operating point, "79.07; 79.41, 79.54, 79.65", "``ENA/setup_rising/!SE/rise_constraint`` at (5, 320) ps: 95.50 (``4a7891dd57ed``) and 96.66 (``79b162d355f7``), +1.16"
   ICGx2, "``setup_enabled_SE_rise``", clock 1000 ps, operating point, "80.94; 81.30, 81.42, 81.53", "``SE/setup_rising/!ENA/rise_constraint`` at (5, 320) ps: 95.92 (``1fd9b54b94c4``) and 97.08 (``f0a1210c6228``), +1.16"
   SDFHx1, "``CLK_pulse_low_D1SE1SI0``", clock 300 ps, 50 ps, "53.67; 53.72, 53.81, 53.87", "``CLK/min_pulse_width/fall_constraint/(D * SE * !SI) + (!D * SE * !SI) + (!D * !SE)/D1SE1SI0`` at (5) ps: 31.73 (``ac160a8c0357``) and 32.52 (``9fb0f044b47a``), +0.79"
   SDFHx1, "``CLK_pulse_low_D1SE1SI1``", clock 50 ps, 50 ps, "51.74; 51.90, 51.77, 51.59", "``CLK/min_pulse_width/fall_constraint/(D * SE * SI) + (D * !SE) + (!D * SE * SI)/D1SE1SI1`` at (5) ps: 28.09 (``5849ecb60060``) and 28.36 (``ee9edeb1b82a``), +0.26"
   SDFHx1, "``hold_static_D_rise_SI0``", clock 50 ps, 50 ps, "-24.95; -24.54, -24.79, -24.87", "``D/hold_rising/(!SE * !SI)/rise_constraint/static`` at (5, 320) ps: 2.55 (``bc9075a87c2f``) and 3.26 (``9d8977fc2849``), +0.72"
   SDFHx1, "``hold_static_D_rise_SI1``", clock 50 ps, operating point, "-25.39; -24.47, -24.93, -25.03", "``D/hold_rising/(!SE * SI)/rise_constraint/static`` at (5, 5) ps: -17.76 (``285eceabafce``) and -16.01 (``c727ec357302``), +1.75"
   SDFHx1, "``hold_static_SE_fall_D1SI0``", clock 50 ps, 50 ps, "-47.78; -46.61, -47.25, -47.46", "``SE/hold_rising/(D * !SI)/fall_constraint/static`` at (5, 5) ps: -33.30 (``9c5402e3b429``) and -30.88 (``0eb5a2567cfd``), +2.42"
   SDFHx1, "``hold_static_SE_rise_D0SI1``", clock 50 ps, operating point, "-16.23; -15.43, -15.76, -15.88", "``SE/hold_rising/(!D * SI)/rise_constraint/static`` at (5, 5) ps: -13.96 (``95cfb9d1822f``) and -12.69 (``c26464c97bd2``), +1.28"
   SDFHx1, "``hold_static_SI_rise_D0``", clock 50 ps, 50 ps, "-18.04; -17.64, -17.80, -17.88", "``SI/hold_rising/(!D * SE)/rise_constraint/static`` at (5, 320) ps: 8.03 (``9c837b6dfb20``) and 8.67 (``04d6fafbb9a9``), +0.64"
   SDFHx1, "``hold_static_SI_rise_D1``", clock 50 ps, 50 ps, "-20.15; -19.41, -19.78, -19.90", "``SI/hold_rising/(D * SE)/rise_constraint/static`` at (5, 5) ps: -14.73 (``1b631f556d4b``) and -13.45 (``7907c8e9cd18``), +1.28"
   SDFHx1, "``hold_toggle_D_fall_SI0``", clock 50 ps, 50 ps, "13.15; 13.27, 12.37, 11.71", "``D/hold_rising/(!SE * !SI)/fall_constraint/toggle`` at (5, 5) ps: 4.26 (``e7acac04f2f3``) and 4.76 (``5ae6ac9db4c2``), +0.51"
   SDFHx1, "``hold_toggle_D_fall_SI1``", clock 50 ps, 50 ps, "12.66; 12.79, 11.85, 11.17", "``D/hold_rising/(!SE * SI)/fall_constraint/toggle`` at (5, 5) ps: 3.60 (``10aee550faef``) and 4.12 (``df0e66eadf90``), +0.52"
   SDFHx1, "``hold_toggle_D_rise_SI0``", clock 50 ps, 50 ps, "-19.99; -19.75, -20.08, -20.16", "``D/hold_rising/(!SE * !SI)/rise_constraint/toggle`` at (5, 5) ps: -12.39 (``c2f1f808f44c``) and -11.35 (``0ec66369c898``), +1.04"
   SDFHx1, "``hold_toggle_D_rise_SI1``", clock 50 ps, 50 ps, "-19.97; -19.52, -20.16, -20.29", "``D/hold_rising/(!SE * SI)/rise_constraint/toggle`` at (5, 5) ps: -12.00 (``f25c04a99166``) and -10.11 (``9f4108b19be4``), +1.89"
   SDFHx1, "``hold_toggle_SE_fall_D1SI0``", clock 50 ps, 50 ps, "-43.95; -43.30, -43.66, -43.86", "``SE/hold_rising/(D * !SI)/fall_constraint/toggle`` at (5, 5) ps: -28.18 (``4507d9b0cba8``) and -27.05 (``e41a90ace4a8``), +1.13"
   SDFHx1, "``hold_toggle_SE_rise_D0SI1``", clock 50 ps, 50 ps, "-11.25; -10.85, -11.43, -11.56", "``SE/hold_rising/(!D * SI)/rise_constraint/toggle`` at (5, 5) ps: -9.12 (``ae460deee28a``) and -7.43 (``f41526aefb8c``), +1.69"
   SDFHx1, "``hold_toggle_SI_fall_D1``", clock 50 ps, 50 ps, "12.36; 12.61, 12.07, 11.66", "``SI/hold_rising/(D * SE)/fall_constraint/toggle`` at (5, 5) ps: 4.16 (``3740c8058d25``) and 4.82 (``cd4ef276bbe8``), +0.66"
   SDFHx1, "``hold_toggle_SI_rise_D0``", clock 50 ps, 50 ps, "-13.01; -12.85, -13.10, -13.18", "``SI/hold_rising/(!D * SE)/rise_constraint/toggle`` at (5, 5) ps: -8.83 (``63e3f5bc5ad2``) and -8.14 (``2ba6adc5e82e``), +0.68"
   SDFHx1, "``hold_toggle_SI_rise_D1``", clock 50 ps, 50 ps, "-15.24; -14.45, -15.03, -15.17", "``SI/hold_rising/(D * SE)/rise_constraint/toggle`` at (5, 5) ps: -10.27 (``9ceef7a6d5ba``) and -8.07 (``2e3c7afcbb0c``), +2.20"
   SDFHx1, "``setup_D_fall_SI0``", clock 1000 ps, operating point, "5.07; 4.79, 5.58, 6.01", "``D/setup_rising/(!SE * !SI)/fall_constraint`` at (5, 5) ps: 8.90 (``5b92a2b35d21``) and 10.64 (``aa9bb6b17c25``), +1.75"
   SDFHx1, "``setup_D_fall_SI1``", clock 1000 ps, operating point, "8.42; 8.34, 9.23, 9.70", "``D/setup_rising/(!SE * SI)/fall_constraint`` at (5, 5) ps: 14.14 (``c9d6ef0c4fa3``) and 16.55 (``32f4b4e4a426``), +2.41"
   SDFHx1, "``setup_SE_fall_D0SI1``", clock 1000 ps, 300 ps, "6.60; 6.09, 6.52, 6.76", "``SE/setup_rising/(!D * SI)/fall_constraint`` at (5, 5) ps: 11.29 (``f3d1810cddd3``) and 11.84 (``cf78c9d14f70``), +0.55"
   SDFHx1, "``setup_SE_rise_D1SI0``", clock 1000 ps, operating point, "26.30; 26.33, 26.87, 27.23", "``SE/setup_rising/(D * !SI)/rise_constraint`` at (5, 5) ps: 26.59 (``cdab8d3b3c96``) and 28.55 (``12e0ee9e6632``), +1.96"
