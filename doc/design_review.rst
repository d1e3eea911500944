Cowslip: cases from the second review of the plan
=================================================

Cases found by reading the plan and the specification, entered here where they held for the
plan, each with its fix and the run that shows it. The first review's findings (DR-1 to DR-13)
and this list's state are tabled in ``docs/review.md``.

R2-1: the LN register was not clocked in the idle cycle meant to settle it
---------------------------------------------------------------------------

:Held for the plan: yes. The plan registered LN "like A", on the gated clock, which does not
   run while EN = 0. A user who set LN in an idle cycle, as told, left the register at the old
   speed; at the next access LN crossed with A and D, the senders slowed while ctrl's matched
   delay could still be the fast one, and a write could open a wordline while the address was
   still moving.
:Fix: ``spice/interface.spice`` (from ``scripts/gen_netlists.py``) clocks the LN register from
   the ungated CLK, so a change of LN crosses and settles in the idle cycle before the first
   access of the new speed.
:Run: ``benches/ln_switch.sp`` (row ``ln_switch_errors`` at tt, ss and ff): whole macro, fast
   to LN and back in idle cycles, with a write and reads after each switch;
   ``benches/burst_post.py --errors-only`` counts wrong reads, Q moved by a write and wordline
   pulses that do not match the enabled edges.
