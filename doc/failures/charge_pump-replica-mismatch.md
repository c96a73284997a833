# charge_pump: UP/DN mismatch over 3% in two of 10 mismatch samples

## 1. Observation

With the row `pump_mismatch_samples` added, the pump's worst UP/DN mismatch over a tail of 0.5 to 0.85 V and the four ranges exceeded 3% in two of 10 fixed-seed mismatch samples at tt: 3.28% in sample 4 and 3.46% in sample 7, both in range 0 (`signoff sim signoff/ovesta.toml charge_pump --corner tt -j 1`, schematic, head c739b9d with the bench of head e483f41). The other eight samples gave 0.82 to 2.95%, against 1.33% without mismatch.

## 2. Cause

DN copies the replica leg, in which one P unit (M12) feeds one cascode unit (M13) and one sink unit (M14). The twelve UP units and the twelve sink units average their own spread, but the replica's single units do not, so the threshold spread of M12 and M14 reaches DN in full, scaled up twelve times. The error is largest in range 0, where the units run at the lowest overdrive.

## 3. Fix

The replica leg is four units in each of M12, M13 and M14, with M20 of the level shift scaled with it (four devices of 3u/0.5u), so that the twelve sink units copy four. The same run at head e483f41 gives a worst of 2.79% (sample 7) and 1.09 to 2.37% in the other nine, with 1.33% without mismatch. The three added P units draw about 27 uA, and the bench's power at tt rose from 427.7 to 460.1 uW.
