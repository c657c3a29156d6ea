# Bench CPU time

## 1 Figures

Each bench was timed in the sign-off run `signoff run signoff/wakeband.toml` of 2026-12-24 (folder build/signoff/wakeband), on the machine that runs CI (8 cores), with signoff running eight simulations at a time, one thread each. The time of a run is the span from the moment signoff wrote its command file to the last write in its folder, so it includes the post step. Eight runs shared the eight cores, so each span is close to that run's CPU time on one thread. The power bench is from its own run on one core (build/signoff/power1), and the mode bench runs in under 2 s. The table sets each against the architecture's budget for one corner on one thread.

| Bench | tt | ss_cold | ff_hot | ff_hot_low | Mismatch samples at tt | Budget |
|---|---|---|---|---|---|---|
| ac | 8 s | 10 s | 9 s | 7 s | 10, 7 s to 10 s each | 1 min |
| noise | 7 s | 8 s | 8 s | 5 s | none | 1 min |
| thd | 18 s | 21 s | 19 s | 16 s | 6, 18 s to 21 s each | 2 min |
| dr | 60 s | not run | not run | not run | none | 6 min |
| osc | 52 s | 50 s | 52 s | 48 s | 6, 47 s to 55 s each | 3 min |
| loop | 2 s | 1 s | 1 s | 1 s | 10, 1 s to 2 s each | 0.5 min |
| startup | 9 s | 9 s | 9 s | 7 s | none | 2 min |
| released | 39 s | 43 s | 40 s | 43 s | none | none set |
| hold | 16 s | 16 s | 12 s | 11 s | none | none set |
| mode | 1 s | 1 s | 1 s | under 1 s | none | none set |
| power | 4 min 53 s (sign-off run), 3 min 43 s alone | not run | not run | not run | none | 3 min, over budget |
| channel | 5 min 20 s | 4 min 37 s | 5 min 15 s | 4 min 35 s | none | 14 min |

The channel bench, the longest, takes about 5 minutes a corner, a third of the 14-minute budget and a sixth of signoff's 30-minute time-out. The power bench runs over its 3-minute budget because the logic's kit cells are simulated with the core, but well inside the time-out. The model, logic and flow benches of the architecture's table are not built yet.

## 2 Whole run

The whole `signoff run signoff/wakeband.toml` on this machine's 8 cores took 7 min 10 s of wall time and 43 min 30 s of CPU. `signoff run signoff/ddta.toml` took 9 s. The channel bench at four corners sets the wall time, since each of its runs takes about 5 minutes and the other benches fill the remaining cores meanwhile.

The whole of CI (.ci/run on a clean clone with an empty HOME: build, `make test`, both sign-off runs) took 8 min 35 s of wall time and 40 min 44 s of CPU on the same machine on 2026-12-24, within the 30 minutes allowed on 8 cores.
