# Convergence of each bench's step and window

Made by `make converge` (`tclsh tests/bench/converge.tcl`): 2026-12-18, commit 47eb03f, tt_025C_1v80, 1561 s. Each bench as the tech data sets it, against its step bound cut to a fifth and against its window lengthened; the worst figure of each, its difference and the limit (a tenth of the tolerance of the gate that judges it; the benches and gates: the script's opening comment).

| bench | setting | reference | worst figure | difference | limit | figures | verdict |
| --- | --- | --- | --- | --- | --- | --- | --- |
| char | step liberty.sim.tmax_frac 0.05, liberty.sim.energy_frac 0.02 | a fifth of it | EN->Y rise_transition 4,1 | 2.421e-13 | 4.161e-13 | 596 | converged |
| char | window liberty.sim.hold_min 2, liberty.sim.settle_r 60 | x2, x2 | EN->Y fall_power 0,0 | 6.986e-18 | 2e-17 | 596 | converged |
| chain | step tune.tstep 2e-12 | a fifth of it | tr | 6.9e-15 | 6.869e-14 | 3 | converged |
| chain | window tune.period 4e-9 | x2 | e | 2e-18 | 1e-16 | 3 | converged |
| line | step tune.tstep 2e-12 | a fifth of it | fwd_r | 3.8e-14 | 1.418e-13 | 8 | converged |
| line | window tune.period 4e-9 | x2 | fwd_f | 1.08e-13 | 1.701e-13 | 8 | converged |
| bins | step tstep 5e-12, offset_tstep 5e-12 | a fifth of it | tr | 2.7e-14 | 1.024e-13 | 8 | converged |
| bins | window | set by the stimulus (no free span) | - | 0 | 0 | 0 | converged |
| ring | step codes.tstep 5e-12 | a fifth of it | period 15 | 2.57e-13 | 8.707e-14 | 6 | NOT converged |
| ring | window codes.settle 1 | +1 | period 15 | 2.7e-14 | 8.71e-14 | 6 | converged |
| density | step density_tstep 20e-12 | a fifth of it | crossing 8 | 1.97e-12 | 4.019e-12 | 15 | converged |
| density | window q_read 0.6e-9 | x2 | crossing 1 | 0 | 4.019e-12 | 15 | converged |
| tau | step sim.tmax 2e-12 | a fifth of it | cell tau rise | 4.006e-14 | 5.116e-13 | 2 | converged |
| tau | window bench.window 4.5e-9 | x2 | cell tau rise | 0 | 5.112e-13 | 2 | converged |
| bring | step tmax 5e-12 | a fifth of it | period 15 | 2.57e-13 | 8.707e-14 | 2 | NOT converged |
| bring | window skip 1 | +1 | period 15 | 2.7e-14 | 8.71e-14 | 2 | converged |

## Settings checked

Read by tests/00_format/08_converge.tcl, which holds the tech data to them.

```tcl
settings {char {{tech {liberty sim tmax_frac} 0.05} {tech {liberty sim energy_frac} 0.02} {tech {liberty sim hold_min} 2} {tech {liberty sim settle_r} 60}} chain {{tech {tune tstep} 2e-12} {tech {tune period} 4e-9}} line {{tech {tune tstep} 2e-12} {tech {tune period} 4e-9}} bins {{tdc tstep 5e-12} {tdc offset_tstep 5e-12}} ring {{tech {codes tstep} 5e-12} {tech {codes settle} 1}} density {{tdc density_tstep 20e-12} {tdc q_read 0.6e-9}} tau {{tau {sim tmax} 2e-12} {tau {bench window} 4.5e-9}} bring {{bring tmax 5e-12} {bring skip 1}}} verdicts {{char {step liberty.sim.tmax_frac 0.05, liberty.sim.energy_frac 0.02} converged} {char {window liberty.sim.hold_min 2, liberty.sim.settle_r 60} converged} {chain {step tune.tstep 2e-12} converged} {chain {window tune.period 4e-9} converged} {line {step tune.tstep 2e-12} converged} {line {window tune.period 4e-9} converged} {bins {step tstep 5e-12, offset_tstep 5e-12} converged} {bins window converged} {ring {step codes.tstep 5e-12} not} {ring {window codes.settle 1} converged} {density {step density_tstep 20e-12} converged} {density {window q_read 0.6e-9} converged} {tau {step sim.tmax 2e-12} converged} {tau {window bench.window 4.5e-9} converged} {bring {step tmax 5e-12} not} {bring {window skip 1} converged}}
```
