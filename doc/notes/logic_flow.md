# Control logic through the flow

## 1 APB read path against a 40 % and 60 % budget

### Failure

With APB inputs valid 40 % into the ref_clk period and prdata needed by 60 % of it, the path from paddr through the
register read multiplexer to prdata had 1.6 ns. The repair after the clock tree ended at -0.514 ns of setup slack on
prdata[29] at the slow Liberty with 32 endpoints failing (4_1_cts.log), and the routed layout ended at -0.52 ns
(6_finish.rpt). The run was `flow/run
/tmp/w1-flow` by hand on uncommitted files over commit ead2219. They differ from commit d13703a only in that budget.

### Cause

prdata is decoded from paddr in the same cycle, so the two port budgets add up. The read multiplexer over the register
map takes about 2.1 ns at the slow corner with the 5 % derate.

### Fix

The host bridge drives paddr, psel, penable, pwrite and pwdata straight from its own registers and samples prdata into
its own, so the SDC now gives each side 30 % of the period. The read path has 3.2 ns, and the RTL is unchanged. This is a change of constraint, not of design, and comes from the routed layout.
