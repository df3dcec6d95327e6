# The IP's long transients ran past signoff's 30 minutes on a slower machine

`.ci/run` of commit f7480b2 from a clean checkout failed on new machines: the report showed mode_control and stack_shunts in SIGNOFF PASS, and `make signoff` stopped with an error from another configuration. Two causes were found, this note's and the one in "Fault builds side by side deleted each other's kit PCell modules". On this machine (Intel Xeon at 2.00 GHz, 8 cores), a clean clone of f7480b2 run by `.ci/run` with its cores held to two (`taskset -c 0,1`, 2026-12-26) passed its tests and the four leaf configurations; the IP's tran runs at tt and ss_cold then ran for 30 minutes, sharing the two cores with the leaf configurations, and signoff stopped both. The run was stopped there.

## Cause

signoff stops an ngspice run after 30 minutes unless its bench sets more. Three decks of the IP come close to that on one core of this machine, each `signoff sim` at ss_cold on f7480b2 alone on a core of its own:

| Deck | Simulated | Largest step | Time points | Run |
|---|---|---|---|---|
| tran | 4 us | 10.8 ps | 370,000 | stopped at 30 minutes (1,807 s of CPU) |
| mode | 5.05 us | 17.2 ps | 294,000 | 27 min 28 s |
| vce | several runs | 2 ps to 2 ns | 138,000 | about 17 minutes a run |

ngspice spends about 5 ms a time point on the IP, three Newton iterations of 1,550 equations. On a 0.1 us cut of the mode deck at ss_cold, 22 of its 29 s went to loading the device models, and perf put 37 % of the samples in the PSP103 model, whose instances are the extracted switch fingers and mode_control's transistors. The CI run of 4942d07 took 42 minutes on the machine of that session, where the mode runs took about 14 minutes each, so the margin to the time-out was not seen there. `make signoff` ran all five configurations side by side, so the IP's runs also shared the cores with the leaf cells' DRC, LVS and faults.

## Fix

- The tran deck runs 2.5 us after pd falls, at 10 steps a carrier period as the mode deck and the vce deck's run across pd edges do, and a second run from the operating point with pd low gives the settled gain (its last 100 ns must hold within 0.005 dB). The wake is timed to within 0.5 dB of that gain, and the wake run's final window must come within 0.1 dB of it. `signoff sim` at ss_cold on one core (2026-12-26): with the wake run ending at 2.4 us, final window 13.955 dB against the reference 14.028 dB, closing on it with a time constant near 0.54 us; with the run ending at 2.6 us, as committed, 15 minutes for both runs, wake 1.170 us (1.165 us at 16 steps a period to 4 us in the CI run of 4942d07) and final window 13.977 dB. At ss_hot the gain read 11.60 dB against 11.89 dB at 16 steps a period: the coarser step reads the gain low, on the safe side of main_all's minimum.
- The mode sequence stays one run. Splitting it at byp falling, with the exit run starting from the bypass operating point, was tried at ss_cold: the bypass gain there was -4.58 dB against -5.04 dB after the pd pulse, and byp_change 1.50 us against 1.71 us, so the exit from the operating point is a milder one than the sequence makes, and the split was not taken.
- `make signoff` runs the leaf cells' configurations side by side first and then the IP's alone, so that no run of the IP shares a core with another configuration's work.
- tests/test_benches.py holds each deck's transients to 4,000 time points a minute of its bench's time-out, counted at the largest step that each allows, and the benches set their time-outs to match: tran and vce 45 minutes, mode 75. With up to eight runs at once on this machine, tran and mode ran 8,900 to 10,700 points a minute and vce 5,700 to 6,900 of its count (CI runs below).
- `.ci/run` of commit 1fe7e5c in a clean clone with an empty HOME, alone on this machine (2026-12-27, 01:03 to 02:17 UTC): SIGNOFF PASS for all five configurations. The IP's tran runs took 15 to 18 minutes with eight runs at once, and its mode runs 28.5 to 31.8 minutes with four to eight at once, over the 30 minutes that a bench has unless it sets more; the mode bench had `minutes = 60` in that run. In the CI run of 8c63b37 the vce runs took 20 to 24 minutes with up to eight at once, after which tran and vce were given 45 minutes and mode 75. The wake read 1.17 us at ss_cold, as before, and main_tt read 13.88 dB at tt against 14.1 dB at 16 steps a period in the CI run of 4942d07.

## Open

The mode deck is the longest run, and CI's wall time stays over its 30 minutes (signoff/pending, ci:wall_time). Splitting the mode sequence needs the bypass state that the sequence reaches, not the operating point's.
