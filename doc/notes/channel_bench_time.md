# Channel transients against the element's vce bench

## What failed

The plan holds each of the channel's transients (channel_power, channel_vce) to three times the element's vce bench at the same corner in the same run, by accepted time points and by CPU time. doc/bench_budget.py, which CI prints, read in three clean-clone CI runs:

| Run | Largest time point ratio | Largest CPU ratio | Runs over 3 times by CPU |
|---|---|---|---|
| commit 717154a | 1.60 | 2.81 (channel_power, ff_cold) | 0 of 20 |
| commit f233888 | 1.60 | 2.93 (channel_vce, ff_hot, 1.15 times) | 0 of 20 |
| commit 894237c | 1.60 | 3.31 (channel_power, ff_cold) | 3 of 20 (also channel_vce at tt, 1.15 and 1 times: 3.19 and 3.03) |

## Cause

The time points are the same in every run, to the point; the CPU ratio moves by 0.5 between runs on the same netlists. A time point of the channel costs about twice one of the element (78 HBTs against 38, each with its self-heating node), so the channel's vce bench, at 1.40 to 1.60 times the element's time points, sits at 2.8 to 3.2 times its CPU time, and the element's and the channel's configurations run at different times of the CI run, under different loads of the machine.

## What is done

Nothing yet: the budget stands in signoff/pending. Holding it with margin needs the channel's vce bench nearer 1.2 times the element's time points, which is a change of that bench's stimulus or step control, to be checked against its peaks as the element's bench was.
