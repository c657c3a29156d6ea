# Bench CPU time

## 1 Figures

Each bench was timed on 2026-12-24 on the machine that runs CI (8 cores), as one `signoff sim signoff/wakeband.toml BENCH --corner CORNER --samples 0 -j 1` command per bench and corner, with the DDTA extracted from its layout and the other cells as schematics. The figure is the command's CPU time (user and system), which includes signoff's own extraction of the DDTA, about 5 s a command. Five such series ran at once on the eight cores. The mismatch samples were timed as one command at tt with the samples of the bench's mismatch row, and the time per sample is that command's time less the tt run, over the number of samples. The table sets each against the architecture's budget for one corner on one thread.

| Bench | tt | ss_cold | ff_hot | ff_hot_low | Mismatch samples at tt | Budget |
|---|---|---|---|---|---|---|
| ac | 19 s | 20 s | 19 s | 17 s | 10, about 8 s each | 1 min |
| noise | 14 s | 24 s | 18 s | 15 s | none | 1 min |
| thd | 32 s | 46 s | 38 s | 38 s | 6, about 23 s each | 2 min |
| dr | 1 min 26 s | not run, row at tt only | not run | not run | none | 6 min |
| osc | 1 min 50 s | 1 min 36 s | 1 min 45 s | 1 min 31 s | 6, about 1 min 22 s each | 3 min |
| loop | 8 s | 7 s | 7 s | 7 s | 10, about 1 s each | 0.5 min |
| startup | 21 s | 22 s | 19 s | 20 s | none | 2 min |
| released | 1 min 24 s | 1 min 23 s | 1 min 31 s | 1 min 26 s | none | none set |
| hold | 24 s | 25 s | 19 s | 24 s | none | none set |
| mode | 2 s | 2 s | 2 s | 2 s | none | none set |
| power | 3 min 31 s | not run, row at tt only | not run | not run | none | 3 min |
| channel | 7 min 6 s | 5 min 23 s | 6 min 33 s | 5 min 17 s | none | 14 min |
| model | 1 min 4 s | 1 min 2 s | 1 min 1 s | 59 s | 6, 48 s to 58 s each | 4 min |
| logic | 48 s | no corner | | | none | 1 min |
| flow | 1 min 52 s (1 min 33 s of wall time on 2 threads) | no corner | | | none | 10 min |
| gates | 4 min 23 s | 4 min 34 s | 4 min 0 s | 3 min 56 s | 6, 4 min 23 s to 4 min 43 s each | none set |

The channel bench, the longest, takes at most 7 min 6 s a corner, half of its 14-minute budget and under a quarter of signoff's 30-minute time-out. The power bench runs over its 3-minute budget by 31 s, because the logic's kit cells are simulated with the core. The loop bench is over its half minute only by signoff's extraction of the DDTA. The model, logic and flow benches were timed on 2026-12-25 in the same way (folders build/signoff/cpu_model_CORNER, logic_cases and cpu_flow), after the comparator gained its held reference. The model bench's samples ran one after another on one thread (`signoff sim signoff/wakeband.toml model --corner tt -j 1`, folder build/signoff/cpu_model_samples), and each sample's time is the wall time between the ends of consecutive runs. The logic and flow benches simulate no corner and run once. The gates bench was timed by the ngspice figure cpu_s that it prints, in the whole sign-off run of section 2. It has no budget in the plan, and at four to five times the minute of the other short benches it stands in signoff/pending.

## 2 Whole run

The whole `signoff run signoff/wakeband.toml` on this machine's 8 cores took 16 min 28 s of wall time and 101 min of CPU (sign-off run of 2026-12-25, folder build/signoff/wakeband), of which 1 min 55 s went to the three planted faults. The gates bench's ten runs take some 45 minutes of that CPU and the channel bench's four runs some 25 minutes. The sign-off run of 2026-12-24, before the model, logic, flow and gates benches, took 7 min 10 s of wall time and 43 min 30 s of CPU.

The whole of CI (.ci/run on a clean clone with an empty HOME: build with the flow, `make test`, both sign-off runs) took 20 min 38 s of wall time and 108 min of CPU on the same machine on 2026-12-25 (commit ee7cedd), within the 30 minutes allowed on 8 cores.

The sign-off run with the comparator's tracking reference (2026-12-25, folder build/signoff/wakeband) shared the machine with `make crossings` and took 37 min 14 s of wall time, so its times are not comparable with those above, which are from the run before the change. In it the gates bench's runs took 350 s to 443 s of CPU each against 236 s to 283 s before, while their figures were the same.

On the machine of that run the long benches were slower than in the table above. Each alone on one thread (`signoff sim signoff/wakeband.toml BENCH --corner tt --samples 0 -j 1`, 2026-12-25), the channel bench took 603 s of CPU with the comparator before its tracking reference and 580 s with it, against 7 min 6 s in the table, and the gates bench took 445 s against 263 s, while the ac and startup benches took 23 s and 21 s as in the table. CI of commit 22736dd on that machine (.ci/run on a clean clone with an empty HOME) was green and took 36 min 52 s of wall time, over the 30 minutes of the plan, which stands in signoff/pending. Its longest single run, the channel bench at tt, took 704 s, inside signoff's 30-minute time-out.
