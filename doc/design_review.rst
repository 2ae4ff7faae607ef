Design review, second reading of the plan
=========================================

Three cases were raised by reading the plan and the specification, without simulation. Each case below held for the plan as written. None of the parts involved is built yet, so each rule is carried on the pending list (``signoff/pending``, keys ``plan:review2:...``) until the part that it governs lands.

Case 1: input timing in the window and delay rows
-------------------------------------------------

The window and stage delay rows do not fix when a gate's inputs rise relative to CLK. A sense stage referenced to a cascade that starts at CLK then meets an X that started later. At 125 C a fourth-stage input can rise 36 ns after CLK, and the reference has crept about 52 mV per follower further than X by the sense time, so an OR margin of 30 mV measured with inputs rising at CLK does not hold. For a first-stage gate, whose inputs are high before CLK, the stage delay has no defined start.

Rule for the window bench: the OR margin and the stage delay are measured for inputs that are high before CLK rises (delay timed from CLK) and for a last input rising 36 ns after CLK, and the worse value is reported.

Case 2: a release with unequal personalities or a negative margin
-----------------------------------------------------------------

``make test`` runs the unit tests and then ``make``, and neither runs ``make personality`` or ``make window``. A generator change that moved one licon in one personality would pass every check of ``signoff``, and a negative margin at a corner outside sf and fs would stop nothing.

Rule: ``make test`` runs ``make personality``, and a release requires ``make window`` to exit zero on the released extracted netlists.

Case 3: glitch window of the clock gate at both clock edges
-----------------------------------------------------------

The glitch row ends its window when CLK falls and starts it after GCLK has settled. With a low latched level, GATE rising late in the high phase can open the latch while a slow falling CLK still holds the AND on, and GATE rising just past the hold time can disturb the closing latch. Both give a GCLK pulse outside the measured window, which would open the block's output latches while the domino outputs are low.

Rule for the glitch bench: for a low latched level, the 10% limit applies from before CLK rises until after CLK has fallen and the latch has settled, and the bench also runs with the slowest characterised CLK slew.
