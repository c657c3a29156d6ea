# Bench CPU time

## 1 Figures

Each bench was timed on 2026-12-25 on the machine that runs CI (8 cores), at the final comparator. Each bench and corner ran as one `signoff sim signoff/wakeband.toml BENCH --corner CORNER --samples 0 -j 1` command, with the DDTA extracted from its layout and the other cells as schematics, and the logic and flow benches ran as `signoff sim signoff/wakeband.toml BENCH -j 1`. The figure is the command's CPU time (user and system) from /usr/bin/time. It includes signoff's own extraction of the DDTA, about 5 s a command. Five commands ran at once on the eight cores, beside up to four ngspice runs of other work, and the gates bench's four corners ran four at once afterwards (folders build/cpu).

The mismatch samples were timed as one command at tt with the samples of the bench's mismatch row, and the time per sample is that command's time less the tt run, over the number of samples. The gates bench's samples were not run that way, because one such command takes over half an hour. Their figures are the ngspice figure cpu_s that the bench prints, from CI of commit c1181e8 on the same machine, where eight runs shared the cores.

The table sets each figure against the architecture's budget for one corner on one thread.

| Bench | tt | ss_cold | ff_hot | ff_hot_low | Mismatch samples at tt | Budget |
|---|---|---|---|---|---|---|
| ac | 16 s | 16 s | 20 s | 14 s | 10, about 12 s each | 1 min |
| noise | 14 s | 15 s | 14 s | 15 s | none | 1 min |
| thd | 29 s | 32 s | 30 s | 27 s | 6, about 25 s each | 2 min |
| dr | 1 min 34 s | not run, row at tt only | not run | not run | none | 6 min |
| osc | 1 min 13 s | 1 min 18 s | 1 min 17 s | 1 min 10 s | 6, about 1 min 10 s each | 3 min |
| loop | 7 s | 7 s | 6 s | 6 s | 10, about 2 s each | 0.5 min |
| startup | 20 s | 20 s | 14 s | 17 s | none | 2 min |
| released | 1 min 0 s | 58 s | 54 s | 54 s | none | none set |
| hold | 18 s | 18 s | 16 s | 17 s | none | none set |
| mode | 2 s | 2 s | 2 s | 2 s | none | none set |
| power | 5 min 3 s | not run, row at tt only | not run | not run | none | 3 min |
| channel | 7 min 1 s | 5 min 50 s | 6 min 24 s | 5 min 36 s | none | 14 min |
| model | 1 min 24 s | 1 min 29 s | 1 min 22 s | 1 min 20 s | 6, about 1 min 18 s each | 4 min |
| logic | 1 min 2 s | no corner | | | none | 1 min |
| flow | 2 min 30 s (2 min 3 s of wall time) | no corner | | | none | 10 min |
| gates | 4 min 55 s | 5 min 2 s | 4 min 36 s | 4 min 29 s | 6, 5 min 37 s to 6 min 23 s each, in CI | none set |

The channel bench, the longest, takes at most 7 min 1 s a corner, half of its 14-minute budget and under a quarter of signoff's 30-minute time-out.

Three benches run over their budgets:
- The power bench, by 2 min 3 s, because the logic's kit cells are simulated with the core.
- The logic bench, by 2 s.
- The gates bench has no budget in the plan. At about five times the minute of the other short benches, it stands in signoff/pending.

The flow runs its tools on more than one thread, so its CPU time is above its wall time.

Against the earlier table (2026-12-24, on the machine that runs CI, timed the same way), the channel bench takes about the same time, most short benches up to two fifths less, and the power bench (3 min 31 s then) and the gates bench (3 min 56 s to 4 min 34 s a corner then) more.

## 2 Whole run

The figures of section 1 add up to about 131 min of CPU for `signoff run signoff/wakeband.toml`: about 75 min for the four corners and about 56 min for the mismatch samples. The gates bench takes some 55 min of that, and the channel bench 25 min.

CI is .ci/run on a clean clone with an empty HOME: build with the flow, `make test`, and both sign-off runs. Two such runs on this machine's 8 cores on 2026-12-25, with no other work running, were green:
- commit daacd47 took 26 min 5 s of wall time;
- commit c1181e8 took 31 min 37 s.

In the second run the gates bench's ten runs took 337 s to 407 s of CPU each, against 268 s to 302 s for its corners in section 1. Eight runs sharing the cores slow each one.

Two earlier CI runs that day took longer:
- 36 min 52 s at commit 22736dd;
- 41 min 3 s at commit 3f5b659.

On the same day, timings of single benches gave 603 s for the channel bench at tt and 445 s for the gates bench at tt. These are well above section 1, so the machine was slower or shared at those times. Which it was is not known. CI at 30 minutes or more stands in signoff/pending.
