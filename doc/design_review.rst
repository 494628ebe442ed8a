Second review of the plan: the cases that held
==============================================

Five cases from a reading of the plan and the locked specification. Each was run on the conveyor of
design/dccii.toml; the project's review table (docs/review.md, rows R2-1 to R2-5) names the test or
run behind each line, and docs/design.md gives the figures with their runs.

1. **Rz against R3 in the all-pass filter.** Held for the plan: a 50 kohm Rz beside R3 = 40 kohm
   would leave the filter about half its gain, and both filter rows read only phase. The conveyor's
   z port is now cascoded on both sides (0.99 to 3.6 Mohm after extraction), so the gain loss is
   under 4 %. The filter is not built; its pending row now names a gain-magnitude check.

2. **No signal current drives a port.** Held: every row is small-signal. A DC push and pull of
   40 uA at each port is now a bench with stretch rows. Pushing works both ports; pulling clips Iz
   at the feedback device's quiescent current (up to 32 % error at ss -40 C), because the class-AB
   partner's current does not reach z. Still open.

3. **The p-well at y at power-up.** Held, and worse than the case said: not the tub's junction (its
   ring is tied to y as well, so p-well and deep n-well sit together) but the n+ drains at vdd of
   the two class-AB followers, which sat in that p-well. With y at 0.9 V and no supply they drew
   2 to 9 mA from y. They now sit in the substrate; an own row holds the current into y during the
   supply ramp under 100 uA (23 uA at most now).

4. **Loop stability of the x ports.** Held: the first sizing oscillated by itself once disturbed,
   with every AC row met. Smaller followers and a gate capacitor on each feedback gate fixed it; an
   own row steps each port with the rated 0.2 pF and fails a port that has not settled.

5. **A design made weaker so a fault is caught.** Held for the plan's text. No gm/ID bound on the
   feedback device is written; it is sized on performance, and the named fault is caught anyway.
