# Charge pump DN current rose with tail

Without a cascode, the 14-unit sink drew 144 uA at a drain of 0.5 V and 159 uA at 0.85 V, while the UP source fell from 141 to 136 uA over the same range. UP and DN then differed by about 15% at a tail of 0.85 V. These figures come from a tt DC sweep of the bare unit arrays, not from the current schematic.

The 2u/1u NMOS unit has a low output resistance, and its drain followed `tail`.

A cascode of 14 units of 6u/1u now holds the sink drain. Its gate comes from a replica in which one P unit on `pbias` feeds one cascode unit and one N unit on `nbias`, so the sink copies the current of a P unit rather than the exact `nbias` level. On ideal bias references that schematic gave DN from 137.3 to 138.4 uA and a mismatch of +2.5% to -1.9% over a tail of 0.5 to 0.85 V (`signoff sim signoff/ovesta.toml charge_pump --corner tt`, schematic). On the bias block's own lines it did not hold, see the note on the bias-line mismatch.
