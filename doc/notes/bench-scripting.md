# ngspice control-language traps met in the benches

Three bench faults of this first cut, each found because a run failed rather than printed a wrong figure.

- In a `.control` block, `>` is output redirection, so `let high = vcmp > vtop/2` wrote a file and left `high` undefined (search bench). Comparisons are written `gt`, `lt` and `ne`.
- A `let` vector belongs to the plot that was current when it was made. After `reset` and a new analysis it is gone, so the trim bench lost its three offsets. Values that must outlive an analysis are kept with `set` and read back as `$name`.
- `wrdata` and `echo` files are read by hgmeas, which refuses a header it cannot parse. The gain bench's first header line started with `*` and was read as names; comment lines start with `#`.
