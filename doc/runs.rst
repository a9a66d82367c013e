Recorded runs
=============

Run time of the whole-channel benches
-------------------------------------

chan is a command bench (scripts/chan_bench.py) that runs its decks a few at a time, each on one ngspice thread, through the deck runner that it shares with the model bench (scripts/decks.py). chan_run wakes the channel at +1 uA, runs 40 up strobes, reverses the input to -1 uA at 3.6 us and runs ten down strobes (4.8 us in all), and gives wake_us, rate_error_pct, idd_ma, rate_error_dn_pct, count_error_pct and rate_sign_diff_pct. chan_pd runs the channel for 300 ns from its power-down operating point and gives idd_pd_na. chan_qc meters Qc and Cint on a kf_core of the same netlist, and they scale the counts of the other decks. chan also runs the model's block decks (model_int, model_cmp, model_qc, model_leak, ota) and runs the model on chan_run's input up to the reversal for model_agreement_pct. rate40 runs overrange, which ends on 40 strobes at 2 uA for the count_rate_2uA figure, and enable, with chan_qc beside them. Up to commit 06fdc13 the up strobes and the down strobes were two decks, chan_up (3.6 us) and chan_down (2.8 us, reversing at 1.6 us), and the 2 uA rate had a deck of its own (rate40, 2.4 us); the tables below name the decks of their run.

The whole channel holds 866 transistors in kf_ctrl (the synchronised enable added two flip-flops and their logic) and the extracted core with about 1,700 wiring capacitors. Its decks once carried a whole kf_core as the Qc replica and a 0.2 ns step limit, which kept the fast corner off a collapsing time step (chan_up at fast stopped at 1.272 us without any limit). Each bench prints or records its CPU time as below.

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - CPU time
     - Run
   * - chan_up, typical
     - 938 s
     - schematic core, two-stage OTA, ``signoff sim signoff/kaoflux.toml chan --corner typical``, commit 3dc695c (chan_up_cpu_s)
   * - chan_down, typical
     - 694 s
     - the same run (chan_down_cpu_s)
   * - chan_up, typical
     - 1,001 s
     - schematic core, folded-cascode OTA, ``signoff sim signoff/kaoflux.toml chan``, commit 892071a
   * - chan_down, typical
     - 746 s
     - the same run
   * - overrange, typical
     - about 12 min
     - wall time of ``signoff sim ... overrange --corner typical`` with seven other simulations, commit 3dc695c
   * - enable, typical
     - about 19 min
     - the same for enable
   * - asym, qc, pm, ota, startup, cmp
     - about 1 min each
     - one corner, one run each

In the CI run of commit 37fd434 on a clean clone, with the extracted core, its whole-core Qc replica and the 0.2 ns step limit, chan_up took 1,638 s, 1,636 s and 1,700 s of CPU at typical, slow and fast, and chan_down 1,290 s, 1,282 s and 1,305 s (chan_up_cpu_s and chan_down_cpu_s), with nine simulations sharing the eight cores.

A clean clone of commit eeeb088 ran ``.ci/run`` and failed: chan at the slow corner found no operating point (both decks stopped at the initial time point), which commit 37fd434 mends by ramping the supplies from zero. The CI run of commit 37fd434 passed in 2,435 s of wall time, over the 30-minute aim.

From commit c417c3f the Qc replica is its own deck (chan_qc, 7 s), run beside each whole-channel deck, so the long decks no longer carry a second whole kf_core, and the power-down figure comes from its own short deck (chan_pd), so chan_down wakes at 103 ns. The clean-clone CI run of commit c417c3f (``CI=true`` with an empty HOME) took 1,803 s of wall time and failed on one new row of the project's own (powerdown_vdda_off, doc/notes/chan-replica-and-powerdown.md). Its CPU times, with the 0.2 ns step limit:

.. list-table::
   :header-rows: 1

   * - Deck
     - typical
     - slow
     - fast
   * - chan_up (3.6 us)
     - 1,033 s
     - 1,031 s
     - 1,060 s
   * - chan_down (2.8 us)
     - 749 s
     - 746 s
     - 759 s
   * - chan_pd (300 ns from the power-down operating point)
     - 62 s
     - 59 s
     - 58 s
   * - chan_qc
     - 7 s
     - 7 s
     - 7 s
   * - rate40 (2.4 us)
     - 763 s
     -
     -
   * - overrange (2.5 us)
     - 711 s
     -
     -
   * - enable (3.8 us)
     - 945 s
     -
     -

A step limit of 0.5 ns with ``.option klu`` ran chan_up at fast in 816 s on its own, against 1,250 s with the 0.2 ns limit and the default solver in the same conditions (``signoff sim signoff/kaoflux.toml chan``, before commit c417c3f). It finished without a collapsing step and gave rate_error_pct -0.120% against -0.141%, wake_us 1.1294 us against 1.1294 us and idd_ma 1.1372 mA against 1.1379 mA. The whole-channel decks use both from the commit that adds the model bench.

The clean-clone CI run of commit 3386222 adds the model, logic, flow and noise benches and runs the whole-channel decks at the 0.5 ns limit with KLU. It passed (SIGNOFF OPEN, every failing item on the pending list) in 2,022 s of wall time, over the 30-minute aim, so ``ci-time`` stays in ``signoff/pending``. Its CPU times:

.. list-table::
   :header-rows: 1

   * - Deck
     - typical
     - slow
     - fast
   * - chan_up
     - 891 s
     - 894 s
     - 912 s
   * - chan_down
     - 634 s
     - 630 s
     - 635 s
   * - chan_pd
     - 71 s
     - 62 s
     - 64 s
   * - model: chan_up of its own
     - 852 s
     - 880 s
     - 876 s
   * - model: model_int, cmp, model_qc, model_leak, ota
     - 363 s
     - 364 s
     - 378 s
   * - rate40
     - 678 s
     -
     -
   * - overrange
     - 589 s
     -
     -
   * - enable
     - 765 s
     -
     -

The model bench's own transistor channel costs as much as chan_up, and it is what pushes the run over 30 minutes.

signoff starts the runs of ``signoff run`` in the order of the rows that need them, eight at a time, and the rows of the locked limits file come first. In the run of commit 3386222 the three chan runs, rate40 and the 33 asym runs therefore started first, the model bench only after the asym runs, and overrange and enable, whose rows are the project's own and come last, only once a place was free near the end. enable then ran its 765 s of CPU at the end of the run with little else beside it. A model of this queue, with each run's decks sharing the cores equally and the CPU times above, gives 2,055 s, against about 1,920 s for the configuration in that run (its 2,022 s less the 104 s that the core configuration takes on its own). From commit e993d43 three changes shorten it:

- rate40 runs the overrange and enable decks beside its own (``scripts/chan_bench.py rate40``), so the three start with the first runs, and the mode rows read their figures from rate40.
- The model bench's own transistor channel is benches/model_chan.sp: the whole channel wakes at -1 uA, whose first strobe comes 0.4 us after the reset ends and not 0.9 us as at +1 uA, with en at 53 ns, and it stops at 3.1 us, after the 41st down strobe at slow. It costs about 830 s of CPU against about 900 s for chan_up. doc/notes/model-design.md gives the comparison.
- ``.ci/run`` runs the two configurations side by side and prints their logs in turn, since the core configuration (104 s of wall time on its own, commit 72fea92) keeps few cores busy.

The same model of the queue gives about 1,770 s for both configurations with these changes, the model bench's three runs ending last. The CPU times of the changed benches, each run with ``signoff sim`` beside other simulations:

.. list-table::
   :header-rows: 1

   * - Run
     - CPU time
     - Commit
   * - model_chan at typical (with chan_qc, one corner on its own)
     - 826 s
     - e993d43, before the stop moved from 3.15 us to 3.1 us
   * - model at slow: model_chan, model_int, cmp, model_qc, model_leak, ota
     - 866 s, 186 s, 128 s, 40 s, 12 s, 7 s
     - e993d43
   * - rate40 at typical: rate40, overrange, enable
     - 729 s, 677 s, 893 s
     - e993d43, with the model bench at slow beside it

The clean-clone CI run of commit 826c6d7 failed in 2,502 s. It held a vdda clamp in kf_bias that broke pm at typical, model_chan at slow and the mismatch samples (doc/notes/chan-replica-and-powerdown.md), and pm at typical spent about 20 minutes in a failing operating point. Simulations of pm outside CI also ran on the same cores during it. Its CPU times were higher than those of commit 3386222 for the same decks (chan_up 1,222 s to 1,244 s against 891 s to 912 s, chan_down 843 s to 850 s against 630 s to 635 s), so the time of a deck rises by a third or more when more simulations than cores share the machine, and the queue model above, which takes the CPU times of commit 3386222, underestimates such a run. The clamp is out from commit ab6346a.

The clean-clone CI run of commit ab6346a (``CI=true`` with an empty HOME, nothing else running) passed with SIGNOFF OPEN, every failing item on the pending list, in 2,551 s of wall time, so ``ci-time`` stays in ``signoff/pending``. The core configuration, beside it, signed off (SIGNOFF PASS). Every figure of the runs that commit 3386222 also made came out the same to the printed digits, so the machine, and not the decks, set the higher CPU times below. The model bench's three runs started about 870 s into the run and ended last.

.. list-table::
   :header-rows: 1

   * - Deck
     - typical
     - slow
     - fast
   * - chan_up
     - 1,265 s
     - 1,252 s
     - 1,298 s
   * - chan_down
     - 876 s
     - 865 s
     - 899 s
   * - chan_pd
     - 111 s
     - 105 s
     - 104 s
   * - model: model_chan
     - 1,039 s
     - 1,060 s
     - 1,095 s
   * - model: model_int, cmp, model_qc, model_leak, ota
     - 484 s
     - 481 s
     - 504 s
   * - rate40, overrange, enable (typical only)
     - 950 s, 884 s, 1,155 s
     -
     -

Model bench split
-----------------

From commit 31355aa the model bench holds no whole channel of its own. chan runs the model's block decks beside chan_run and runs the model on chan_run's input up to the reversal for model_agreement_pct, and the model bench runs the same block decks for the sweep. chan_up and chan_down became one deck, chan_run, whose 40 up strobes and wake-up are the same transient as chan_up's up to 3.6 us, and the 2 uA rate is read from 40 strobes at the end of the overrange deck. The command benches run their decks at most a quarter of nproc at a time, two on this machine (``KAOFLUX_WORKERS`` overrides it), longest first, so that signoff's eight runs and their decks keep near the number of cores.

The CPU times below are from ``signoff sim signoff/kaoflux.toml chan|model|rate40`` at commit 31355aa, one or two corners at a time with up to ten ngspice processes on the eight cores (build/try of that session; chan at typical is the run with the model_int of commit 31355aa). The figures of chan_run up to the reversal are those of chan_up in the CI run of commit ab6346a to the printed digits (rate_error_pct -0.0744%, -0.2181% and -0.1199%, wake_us 1.1595, 1.1998 and 1.1294 us, idd_ma 0.7665 mA at typical).

.. list-table::
   :header-rows: 1

   * - Deck
     - typical
     - slow
     - fast
   * - chan: chan_run (4.8 us)
     - 1,154 s
     - 1,258 s
     - 1,230 s
   * - chan: model_int, model_cmp, model_qc, model_leak, ota, chan_qc, chan_pd
     - 258 s, 36 s, 37 s, 10 s, 6 s, 7 s, 64 s
     - 
     - 
   * - model: model_int, model_cmp, model_qc, model_leak, chan_qc, ota
     - 251 s, 37 s, 39 s, 11 s, 8 s, 6 s
     - 244 s, 39 s, 38 s, 11 s, 7 s, 6 s
     - 273 s, 38 s, 40 s, 11 s, 7 s, 5 s
   * - rate40: overrange (3.8 us), enable (3.8 us), chan_qc (typical only)
     - 1,032 s, 803 s, 7 s
     - 
     - 

The model bench also spends about 40 s in Icarus on the two sweeps. Against the decks of commit 06fdc13 (chan_up 891 s and chan_down 634 s, rate40 678 s and overrange 589 s in the CI run of commit 3386222), chan_run saves about 330 s a corner and the rate40 bench about 150 s, and the model bench loses its own whole channel (about 1,000 s a corner).

The count error now runs from the first up strobe after the wake-up to the last down strobe of chan_run, 47 up and 13 down strobes at typical, where chan_down held 9 up and 13 down. It reads 0.164%, 0.149% and 0.081% at typical, slow and fast, against 0.477%, 0.641% and 0.339% from chan_down. The figure holds a charge of a fraction of a packet at its two ends: each end is read 2 ns before a strobe, when vout has passed its threshold by up to one clock of ramp (7.5 mV at 1 uA), and the first end is an up packet at vthl while the last is a down packet at vthh. Over the longer run that charge is a smaller part of the gross coil charge. The down rate over the same ten or more down strobes is 0.080%, 0.218% and 0.204% against 0.085%, 0.262% and 0.205%.

CI time with the split model bench
----------------------------------

The clean-clone CI run of commit 7b026da (``CI=true`` with an empty HOME, nothing else running) passed with SIGNOFF OPEN, every failing item on the pending list, and SIGNOFF PASS for the core configuration, in 2,387 s of wall time and 13,122 s (219 CPU minutes) of user and system time, both over the aims of 1,800 s and 180 CPU minutes. The spec check took 1,816 s and the three planted faults 555 s, since signoff ran the fault of the model bench two corners at a time, each about 300 s. Its CPU times, with up to twelve ngspice processes on the eight cores in the first half of the run:

.. list-table::
   :header-rows: 1

   * - Deck
     - typical
     - slow
     - fast
   * - chan: chan_run
     - 1,434 s
     - 1,463 s
     - 1,461 s
   * - chan: model_int, model_cmp, model_qc, model_leak, ota, chan_qc, chan_pd
     - 277 s, 26 s, 57 s, 15 s, 9 s, 10 s, 80 s
     - 262 s, 28 s, 53 s, 17 s, 9 s, 11 s, 73 s
     - 297 s, 28 s, 55 s, 14 s, 7 s, 9 s, 76 s
   * - model: model_int, model_cmp, model_qc, model_leak, chan_qc, ota
     - 335 s, 29 s, 56 s, 14 s, 9 s, 8 s
     - 334 s, 32 s, 54 s, 14 s, 8 s, 8 s
     - 372 s, 30 s, 58 s, 14 s, 11 s, 8 s
   * - rate40: overrange, enable, chan_qc (typical only)
     - 1,316 s, 1,040 s, 8 s
     - 
     - 

Every deck took 20% to 35% more CPU than in the runs of commit 31355aa above, where at most ten processes shared the machine, so the load, and not the decks, sets the difference. chan_run held about 70% of a core over the first twenty minutes and set the length of the spec check. From commit cd938df, ``.ci/run`` runs signoff at niceness 19 and the benches return chan_run, overrange and enable to niceness 0, so that these five decks keep a core each while the other runs share the remaining three.

The clean-clone CI run of commit cd938df, with that change, passed in 1,986 s of wall time and 11,615 s (194 CPU minutes), with every figure of the run of commit 7b026da to the printed digits. The spec check took 1,385 s, and the five long decks held a core each (chan_run 1,193 s, 1,183 s and 1,222 s, overrange 1,076 s, enable 845 s). The faults took 583 s: signoff gives each of the three planted faults its cores over the number of faults, two here, so the model fault ran its three corners two at a time.

.. list-table::
   :header-rows: 1

   * - Deck (CI of cd938df)
     - typical
     - slow
     - fast
   * - chan: chan_run
     - 1,193 s
     - 1,183 s
     - 1,222 s
   * - chan: model_int, model_cmp, model_qc, model_leak, ota, chan_qc, chan_pd
     - 288 s, 26 s, 43 s, 12 s, 7 s, 8 s, 68 s
     - 281 s, 28 s, 43 s, 11 s, 7 s, 8 s, 62 s
     - 311 s, 27 s, 44 s, 11 s, 6 s, 7 s, 67 s
   * - model: model_int, model_cmp, model_qc, model_leak, chan_qc, ota
     - 288 s, 27 s, 43 s, 12 s, 8 s, 8 s
     - 281 s, 30 s, 41 s, 12 s, 8 s, 7 s
     - 301 s, 27 s, 45 s, 11 s, 8 s, 5 s
   * - rate40: overrange, enable, chan_qc (typical only)
     - 1,076 s, 845 s, 8 s
     - 
     - 

From commit 072d798 model_int is two decks that run side by side, its single packets (3.0 us) and its groups (2.3 us, model_int_groups), so the model bench takes about 220 s a corner, and ``.ci/run`` gives signoff one core more than nproc, so the model fault gets three cores and runs its corners at once.

The clean-clone CI run of commit 072d798 passed in 1,744 s of wall time, within the 1,800 s aim, and 13,136 s (219 CPU minutes), over the 180-minute aim. The spec check took 1,485 s and the three planted faults 242 s, the model fault's three corners at once. Every figure but the model's came out as in the run of commit 7b026da to the printed digits. model_agreement_pct is 0.046%, 0.231% and 0.062% and nonlinearity_pct 0.070%, 0.035% and 0.104% (typical, slow, fast). The ninth run that signoff keeps going loads the machine more, and the long decks took about 10% more CPU than in the run of commit cd938df:

.. list-table::
   :header-rows: 1

   * - Deck (CI of 072d798)
     - typical
     - slow
     - fast
   * - chan: chan_run
     - 1,327 s
     - 1,330 s
     - 1,346 s
   * - chan: model_int, model_int_groups, model_cmp, model_qc, model_leak, ota, chan_qc, chan_pd
     - 171 s, 158 s, 33 s, 52 s, 14 s, 9 s, 10 s, 85 s
     - 166 s, 153 s, 34 s, 50 s, 14 s, 8 s, 9 s, 80 s
     - 184 s, 172 s, 34 s, 53 s, 13 s, 8 s, 10 s, 79 s
   * - model: model_int, model_int_groups, model_cmp, model_qc, model_leak, chan_qc, ota
     - 184 s, 167 s, 32 s, 48 s, 12 s, 7 s, 9 s
     - 183 s, 169 s, 37 s, 47 s, 11 s, 9 s, 7 s
     - 197 s, 181 s, 32 s, 53 s, 13 s, 10 s, 8 s
   * - rate40: overrange, enable, chan_qc (typical only)
     - 1,195 s, 910 s, 8 s
     - 
     - 

The CPU time stays over its aim. The three chan_run decks and the two mode decks take about 6,000 s of CPU at a quiet machine and 20% more in a loaded run, model_int runs nine times (chan, the model bench and its fault at three corners, about 330 s each with its groups), and the 33 asym runs take about 1,000 s. The decks themselves hold no slack that was found: in single runs of the 5 us model_int at slow a 1 ns step limit took 251 s against 256 s at 0.5 ns and KLU saved 3%, KLU saved nothing on model_qc at typical, and a 0.5 ns limit with KLU moved the fast figure of asym by 0.011% (0.338% to 0.328%), so asym keeps its deck. ``ci-time`` stays in ``signoff/pending`` for the CPU time.

The clean-clone CI run of commit 6fb7f0c, which moves the deck runner of chan and the model bench into scripts/decks.py and changes no deck, passed in 1,799 s and 13,578 s (226 CPU minutes), with every figure of the run of commit 072d798 to the printed digits. Its spec check took 1,526 s and the faults 255 s, and chan_run took 1,386 s to 1,417 s, overrange 1,262 s and enable 965 s. The wall time thus sits at its 1,800 s aim with no margin: the two runs differ by 55 s with the same decks.

The packet gains of this run are within 5e-5 of those of one deck of 5 us (commit 31355aa, above) but for 20 ns at slow (0.93619 against 0.93614) and 30 ns at slow (1.00011 against 1.00007). ``make gains-tight`` was run on the single deck at commit 31355aa and not again on the two decks.

Packet gain against spacing
---------------------------

model_int reads the charge of a code-1 packet against one with no predecessor in 1 us (doc/notes/model-design.md). The default-tolerance figures are from the model bench at commit 31355aa (``signoff sim signoff/kaoflux.toml model``), and the tight ones from ``make gains-tight`` at the same commit, which runs the deck at reltol 1e-4 (about 570 s of CPU a corner against 250 s).

.. list-table::
   :header-rows: 1

   * - Spacing
     - typical
     - typical, reltol 1e-4
     - slow
     - slow, reltol 1e-4
     - fast
     - fast, reltol 1e-4
   * - 20 ns
     - 0.99994
     - 1.00001
     - 0.93614
     - 0.93730
     - 1.00011
     - 1.00009
   * - 30 ns
     - 0.99993
     - 1.00001
     - 1.00007
     - 1.00003
     - 1.00010
     - 1.00007
   * - 50 ns
     - 0.99993
     - 1.00002
     - 1.00005
     - 0.99999
     - 1.00010
     - 1.00006
   * - 100 ns
     - 1.00001
     - 1.00004
     - 1.00003
     - 1.00005
     - 0.99971
     - 0.99995
   * - 200 ns
     - 1.00000
     - 1.00002
     - 0.99997
     - 0.99995
     - 1.00015
     - 1.00014
   * - 500 ns
     - 0.99999
     - 1.00006
     - 1.00004
     - 1.00000
     - 1.00015
     - 1.00013

The two tolerances agree to 1e-4 but for 100 ns at fast (2.4e-4) and 20 ns at slow (1.2e-3), so the gains are known to about 1e-4, and a deviation of the nonlinearity sweep of that size moves nonlinearity_pct by about 0.1%. At slow a packet 20 ns after the one before carries 6.4% less charge than an isolated one, while every spacing from 30 ns up is within 1e-4. The first cut of the deck set each isolated packet's sign 8 ns before it, and a sign change moves the bottom plates as a precharge does, so the reference was itself a packet shortly after a disturbance; the sign is now set 300 ns or more before each isolated packet.

With the planted fault tests/faults/injector_vcm_switch_long.patch (the vcm switch of bit 0 2.4 um long), the model bench at slow in a copy of commit 31355aa with the patch and ``make layout`` gave packet gains of 0.280, 0.825 and 0.996 at 20, 30 and 50 ns and nonlinearity_pct 22.67% (up, 2.89% down), against the 0.5% limit, and finished without error in 318 s of wall time at two workers. In the CI run of commit 7b026da signoff caught it at every corner: 39.7%, 22.7% and 44.3% at typical, slow and fast.

Before the sweep points were corrected by the integrator residue, each point carried up to one packet of residue over its 2,500 strobes, about 0.04% of the reading, and the fit spread it over the other points: at slow the CI runs of commits 3386222 and 0bb8e65 gave 0.052% and 0.002% for nonlinearity_pct, because the 1 uA point moved by 0.006%. With the correction, the block runs of the typical corner of commit 72fea92 gave 0.0017% against 0.017% before. The sweep then ran the up sign only, against a packet table normalised to 100 ns.

Mode decks at slow and fast
---------------------------

``make modes-corners`` runs the rate40 bench, with the overrange and enable decks, at the slow and fast corners outside CI. The run of commit 5bb9e52 (``signoff sim signoff/kaoflux.toml rate40 --corner slow,fast``, extracted core) gave the figures below. Its CPU times were 1,082 s, 1,054 s and 1,287 s (rate40, overrange, enable) at slow and 1,103 s, 996 s and 1,312 s at fast, with the eight decks of both corners on the eight cores. The first run, at commit 0371b6d, stopped overrange and enable at slow in the wake-up (doc/notes/mode-decks-timestep.md) and gave the fast figures of the same decks at a 0.5 ns step limit, all met.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Slow
     - Fast
   * - count_rate_2uA, %
     - -1 to 1
     - -0.028
     - -0.401
   * - mode_no_input, strobes
     - 0
     - 0
     - 0
   * - mode_overrange_rate, MHz
     - 49.5 to 50.5
     - 49.998
     - 50.000
   * - mode_overrange_count, %
     - -1 to 1
     - **1.646**
     - 0.069
   * - mode_qsel_zero, code
     - 0.8 to 1.2
     - 1.100
     - 0.904
   * - mode_qsel_held, code
     - 0.8 to 1.2
     - 1.100
     - 0.904
   * - mode_qsel_at_wake, code
     - 1.6 to 2.4
     - 2.200
     - 1.805
   * - mode_en_fall_strobe, ns
     - 8 min
     - 10.12
     - 10.06
   * - mode_en_low_strobes
     - 0
     - 0
     - 0
   * - mode_short_high
     - 0
     - 0
     - 0
   * - mode_wake_again, us
     - 2 max
     - 1.193
     - 1.122
   * - mode_short_low
     - 0
     - 0
     - 0

The codes are the residue-corrected packet charge over 50 fC, so they follow the corner's cap_cmim (Qc is 54.9 fC at slow and 45.2 fC at fast). The overrange count misses at slow. While the input is above full scale, packets follow every second clock, 20 ns apart, and at slow such packets land about 5% short: the model bench reads a packet gain of 0.945 at 20 ns spacing against 100 ns at slow (model_int, CI of commit 3386222). The packets of the 3 uA episode then land short of Qc while each is counted in full, so the count runs ahead of the input, here by about 0.7 packet, 1.6% of the gross input charge. This cause is read from the model bench's packet gain and has not been shown on the overrange waveform itself. At fast the same packets settle, and the count error is 0.069%. The row is held at typical in CI, and the slow miss stands in ``signoff/pending`` as modes-overrange-count-slow. It is the OTA's settling of back-to-back packets at slow, the same margin as packet_charge_code7_up, and no fix has been tried yet.

Convergence
-----------

``make converge`` runs chan at the typical corner with gear at the default reltol and again with reltol = 1e-4, and prints the rate, count and wake-up figures of both.

The two runs below are of the chan deck of commit 2288ae2 at the typical corner. The run at the default reltol is ``signoff sim signoff/kaoflux.toml chan --corner typical``, and the one at reltol 1e-4 is the same run.sp with only the option line changed, as ``make converge`` does. The tighter run took 54 min 23 s of CPU against 25 min 5 s.

.. list-table::
   :header-rows: 1

   * - Figure
     - reltol 1e-3 (default)
     - reltol 1e-4
     - Change
   * - rate_error_pct
     - -0.141
     - -0.182
     - -0.041
   * - rate_error_dn_pct
     - 0.062
     - 0.135
     - 0.073
   * - rate_sign_diff_pct
     - 0.204
     - 0.318
     - 0.114
   * - count_error_pct
     - 0.074
     - 0.047
     - -0.027
   * - wake_us
     - 1.1295
     - 1.1295
     - 0.0000

The rate and count errors move by less than 0.1%, so CI runs at the default tolerance. make converge was not run again after chan was split into two decks. The difference between the signs moves by 0.11%, which is small against its 1% limit but shows that the sign figures carry about 0.1% of simulator error.

Noise
-----

ngspice has no periodic noise analysis and its devices make no noise in a transient, so the noise figures are an estimate from a .noise analysis of the extracted kf_core held in precharge between packets, with its bias, comparators, coil path and references (benches/noise.sp, doc/notes/noise-estimate.md). The packet charge noise is computed in the deck as sqrt(2kTC) of the code-1 unit, one kT/C sample in precharge and one at the end of the dump, at the corner's temperature and cap_cmim. Each corner was run alone with ``signoff sim signoff/kaoflux.toml noise --corner NAME`` at commit 83167f8 and took 14 s (typical, slow) and 23 s (fast) of wall time, extraction included.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - Input current noise at 10 kHz, pA/sqrt(Hz) (in_density_10khz_pa)
     - 0.0442
     - 0.0404
     - 0.0492
   * - Input current noise at 1 MHz, pA/sqrt(Hz) (in_density_pa)
     - 0.392
     - 0.384
     - 0.412
   * - Input current noise at 10 MHz, pA/sqrt(Hz) (in_density_10mhz_pa)
     - 3.67
     - 3.69
     - 3.78
   * - Input current noise from 10 Hz to 10 MHz, nA rms (in_rms_na)
     - 6.71
     - 6.72
     - 6.93
   * - Charge noise of a code-1 packet, electrons rms (qn_packet_e)
     - 142.1
     - 136.7
     - 147.4
   * - The same against the corner's code-1 packet, ppm (qn_packet_ppm)
     - 455
     - 399
     - 524
   * - Unit capacitor of the corner, fF (cunit_ff)
     - 62.50
     - 68.64
     - 56.37
   * - Kit resistor noise against 4kT/R (rppd_noise_ratio, rhigh_noise_ratio)
     - 1, 1
     - 1, 1
     - 1, 1

The operating point at the fast corner needed source stepping after both gmin stepping methods failed, and settled with vout at 0.70004 V. The integrated noise is the trapezoidal integral of the squared input-referred density over the 20 points a decade of the analysis. The deck does not read ngspice's inoise_total, which came out several percent high on a resistor and capacitor alone, where the exact figure is known.

Crossings
---------

``make crossings`` runs the shortest bench of each block once at the crossings of the specification's ranges, outside CI, with kf_core from its layout (benches/crossings.toml). The figures below are from commit eeeb088. kf_ctrl has no bench of its own yet (its logic bench is not built), so it is covered only by the whole-channel runs at the three corners.

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - ss, 1.08 V, 85 C
     - ff, 1.08 V, 85 C
     - ff, 1.32 V, -20 C
     - tt, passives wcs
     - tt, passives bcs
   * - least OTA gain over 0.5 V to 0.9 V, dB (ota)
     - 73.0
     - 64.4
     - 82.3
     - 80.5
     - 79.9
   * - PMOS cascode margin vds - vdsat, V (ota)
     - 0.094
     - -0.053
     - 0.115
     - 0.120
     - 0.109
   * - fold source margin, V (ota)
     - 0.011
     - 0.026
     - 0.017
     - 0.010
     - 0.019
   * - mirror load margin, V (ota)
     - -0.005
     - 0.010
     - 0.001
     - -0.006
     - 0.001
   * - phase margin, integrator loop, deg (pm)
     - 69.5
     - 63.9
     - 59.3
     - 63.8
     - 63.6
   * - phase margin, reset loop, deg (pm)
     - 68.3
     - 62.0
     - 57.2
     - 62.9
     - 61.7
   * - worst packet charge of codes 1 to 7, % (qc)
     - -0.66 (code 7 up)
     - -0.60 (code 1 down)
     - -0.94 (code 7 down)
     - **-1.09 (code 4 down)**, -1.02 (code 7 down)
     - -0.53 (code 4 down)
   * - asymmetry at code 1, % (asym)
     - -0.05
     - 0.25
     - 0.15
     - 0.22
     - 0.15
   * - OTA input offset, mV (asym)
     - 0.13
     - 0.54
     - 0.50
     - 0.42
     - 0.24
   * - bias start, us (startup)
     - 0.088
     - 0.079
     - 0.085
     - 0.093
     - 0.088
   * - header drop with 0.3 mA more load, mV (startup)
     - 26.8
     - 23.8
     - 12.1
     - 15.8
     - 18.5
   * - comparator delay at 1 mV, ps (cmp)
     - 775
     - 496
     - 287
     - 448
     - 450
   * - comparator kickback on the rising edge, mV (cmp)
     - 0.049
     - 0.051
     - 0.077
     - 0.059
     - 0.059

Two cases miss. With the passives at wcs and typical transistors, the code-4 and code-7 down packets land 1.09% and 1.02% short, which is the same settling margin of the OTA that leaves packet_charge_code7_up at -1.07% at slow; both stand in ``signoff/pending``. The OTA at ff, 1.08 V, 85 C runs its PMOS cascodes 53 mV out of saturation at the top of the window and keeps 64.4 dB there, above the 60 dB of row ota_gain_window_fast_low_supply, which holds that case in CI. The mirror loads sit at the edge of saturation (within 6 mV) at ss and tt wcs without a loss of gain. The header drops 27 mV at ss, 1.08 V, 85 C with 0.3 mA more than the channel draws, against the 20 mV that the plan gives for the slow corner; it is a headroom figure of the plan with no row.

OpenROAD flow
-------------

``make flow`` runs ``flow/run.sh``, which takes kf_ctrl from rtl/kf_ctrl.sv through the kit's stock OpenROAD-flow-scripts (platform ihp-sg13g2) on one thread, in build/flow. The flow repairs and times the design at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners of sg13g2_stdcell at once, with a 100 MHz clock, a 5% derate on early and late paths and a 0.1 ns hold margin. cmp_hi and cmp_lo are timed from the falling edge, as the comparators decide on it. ``scripts/flow_figures.py`` reads the routing and antenna violations from the route log and the worst slack of each corner from a report that the flow writes after its final report, and the bench ``flow`` prints the worse corner of each slack.

The run below is ``signoff sim signoff/kaoflux.toml flow`` at commit 17ab6e2, which took 55 s. ``make flow`` at the same commit gave the same figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow
     - Fast
     - Printed
     - Limit
   * - setup slack, ns
     - 3.2346
     - 3.7013
     - 3.2346
     - at least 0
   * - hold slack, ns
     - 0.2983
     - 0.1253
     - 0.1253
     - at least 0
   * - routing and antenna violations
     -
     -
     - 0
     - at most 0

The flow's own synthesis gives 70 cells with the same 19 flip-flops, and the placed design adds 5 clock buffers, a clock inverter and 24 buffers that the flow puts at the ports, on nets over the fanout limit and on hold paths, on a die of 105 um by 105 um with 39% of its core in cells. The worst setup path starts at cmp_lo, and the worst hold path is the synchroniser's en_meta to en_sync at fast. The flow's ``make lvs`` is not run.
