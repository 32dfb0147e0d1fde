# Comparator benches: comparisons and saves in ngspice control blocks

The first runs of `comparator_ln` reported every decision as wrong although OUTP was right, and left files named `0`
and `half` in the run folder. In a control block `let decided = outp_late > half` is read as a command whose output
is redirected to the file `half`, so `decided` held the voltage itself. The benches now compare with `gt`, `lt`,
`ge`, `le` and `ne` only.

The same runs also lost `inoise_total`. A `save` list restricts every later analysis, so the `.noise` totals were
never stored. The benches issue `save all` just before `noise`. After each `op` or `noise` the current plot changes,
so the values that the later steps need are carried in `set` variables and the script returns to `tran1` at the end.
