* ============================================================================
* ticks.sp : breakpoints at a fixed spacing over a span of a run
* ============================================================================
* The tran step limit holds for a whole run, so the benches set it for the
* settled output and take finer steps from breakpoints where their events
* are. Each corner of the pulse is a breakpoint, spacing apart from start to
* start + span, and a span of whole periods is not rounded up by one. After a
* breakpoint ngspice restarts the step at a tenth of the spacing and at most
* doubles it.

.subckt ticks start=0 span=0 spacing=1n
vtick  tick  0  pulse(0 1 {start} {spacing} {spacing} {spacing} {3 * spacing} {ceil(span / (3 * spacing) - 1e-3)})
rtick  tick  0  1k
.ends ticks
