# Charge pump at the corners and crossings

## 1. Design

The pump steers two always-on halves of 12 units each between `tail` and the `dump` port. UP is 12 P units (8u/2u) on `pbias`. DN is 12 cascoded N sink units (4u/2u) whose gate comes from a replica leg of four P units, four cascode units and four sink units. A level shift from `dump` holds the replica's drain at the drain voltage of the UP units, so that DN copies UP under the same conditions, including the knee near a tail of 0.85 V. Both `pbias` and `nbias` come from the `bias` block, so every current of the pump follows `range`.

The `dump` node is shared with the current DAC, whose off segments dump up to its full scale (0.17 to 0.28 mA) into it. Two stages hold it at `tail`. A class A follower on 22 N units, with an 80u/0.5u pair, answers the pump's pulses. A slower holder beside it, a two-stage amplifier on `tail` and `dump` with a 1 pF Miller capacitor and a 6 kOhm zero resistor, drives an NMOS sink that takes the DAC's current and the follower's offset current. Four P units into `dump` keep that sink conducting. A 0.94 pF capacitor on `dump` carries single pulses. The cell has 34 devices, against a budget of 24 that did not hold the holder.

The ports are given in the following table.

| Port | Direction | Function |
|---|---|---|
| `vdd`, `vss` | supply | 1.2 V core supply |
| `pbias`, `nbias` | in | ranged gate lines of the `bias` block |
| `up`, `upb`, `dn`, `dnb` | in | PFD outputs and their complements |
| `dump` | in and out | node that takes the unused currents of the pump and of the DAC, held at `tail` |
| `tail` | in and out | ring supply node |

## 2. Method

Every figure below comes from the `charge_pump` bench on the schematic netlist with estimated wire loads. Nothing is extracted. The bench drives the pump from the `bias` block at each of the four ranges and holds `tail` at 0.5 to 0.9 V in steps of 50 mV. Mismatch is the net current into `tail` with both halves on, over the mean of UP and DN read alone, and the rows read it from 0.5 to 0.85 V. The 0.9 V point is printed apart. An ideal source dumps 0.3 mA into `dump` with both halves on and none in the other states, and the dump error is the largest distance of `dump` from `tail` with both halves on and with neither. The tail current is that of the `current_dac` of the first release at code 512 on the same bias lines and a tail of 0.7 V. The reset charge is the charge into a ring-like load over one reference cycle, with the `pfd` driven by aligned clocks at range 1, and the power is the pump's supply current in that run, holder included.

The crossings are the corners of `bench/crossings.toml`. At 1.14 V, ss at -40 C is ss_cold_wcs and ff at 125 C is ff_hot_bcs, because the CI corners carry those passives, so those two crossings repeat the temperature ends of the ss and ff runs.

## 3. Results

The runs were made at head 1844751 of the cell and bench, as follows. The crossings ss_cold_wcs and ff_hot_bcs are the same decks as the ss and ff runs at -40 C and 125 C and give the same figures.

| Corner | Command |
|---|---|
| tt, with its temperature ends and 10 samples | `signoff sim signoff/ovesta.toml charge_pump --corner tt -j 1` |
| ss, ff, with their temperature ends | `signoff sim signoff/ovesta.toml charge_pump --corner C --samples 0 -j 1` |
| crossing X at temperature T | `signoff sim bench/crossings.toml charge_pump --corner X --at temp=T --samples 0 -j 1` |

The following table gives the figures of each run. The limit of the worst mismatch is 3%.

| Corner | Worst mismatch (%) | Range 0 / 1 / 2 / 3 (%) | UP / DN at range 1 (uA) | I_tail at range 1 (uA) | I_cp / I_tail | Follower / pump, least | Dump error, most (mV) | Reset charge (fC) | Power (uW) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.33 | 1.33 / 1.02 / 0.48 / 0.65 | 108.6 / 109.5 | 409 | 0.267 | 1.48 | 1.01 | -1.10 | 460 |
| tt, -40 C, 1.14 V | 0.93 | 0.93 / 0.65 / 0.56 / 0.75 | 107.5 / 107.9 | 397 | 0.272 | 1.42 | 0.85 | -0.42 | 414 |
| tt, 125 C, 1.14 V | 1.82 | 1.66 / 1.10 / 0.89 / 1.82 | 104.4 / 105.5 | 396 | 0.265 | 1.56 | 4.20 | -0.61 | 429 |
| ss (125 C, 1.14 V) | 1.65 | 1.53 / 1.02 / 0.70 / 1.65 | 84.2 / 84.9 | 317 | 0.266 | 1.50 | 2.79 | -0.40 | 339 |
| ss_cold_wcs | 0.80 | 0.80 / 0.56 / 0.63 / 0.76 | 84.2 / 84.4 | 308 | 0.274 | 1.31 | 1.18 | -0.87 | 313 |
| ss_cold_bcs | 2.02 | 0.54 / 0.60 / 1.18 / 2.02 | 131.7 / 131.6 | 481 | 0.274 | 1.20 | 1.58 | -0.27 | 487 |
| ff (-40 C, 1.26 V) | 1.15 | 1.15 / 0.93 / 0.55 / 0.56 | 153.7 / 154.8 | 582 | 0.265 | 1.49 | 0.79 | -2.33 | 693 |
| ff, -40 C, 1.14 V | 1.09 | 1.04 / 0.71 / 0.47 / 1.09 | 140.4 / 141.2 | 524 | 0.269 | 1.50 | 0.80 | -0.36 | 556 |
| ff_hot_bcs | 1.87 | 1.85 / 1.19 / 1.04 / 1.87 | 129.9 / 131.4 | 497 | 0.263 | 1.60 | 5.75 | -0.94 | 544 |
| ff_hot_wcs | 2.48 | 2.48 / 1.78 / 1.05 / 0.72 | 89.7 / 91.2 | 346 | 0.262 | 1.64 | 3.53 | -1.61 | 385 |

In the 10 mismatch samples at tt the worst mismatch is 1.09 to 2.79%, with the largest in range 0 of sample 7, against 1.33% without mismatch. The dump error in those samples is at most 3.59 mV.

At the 0.9 V point, above the rows' range, the following table gives the worst mismatch over the ranges, UP at 0.9 V against UP at 0.85 V, and the dump error.

| Corner | Mismatch at 0.9 V (%) | UP(0.9 V) / UP(0.85 V), least | Dump error at 0.9 V (mV) |
|---|---|---|---|
| tt | 1.37 | 0.983 | 0.86 |
| tt, -40 C, 1.14 V | 1.73 | 0.971 | 3.55 |
| tt, 125 C, 1.14 V | 1.96 | 0.938 | 11.57 |
| ss (125 C, 1.14 V) | 2.55 | 0.949 | 8.72 |
| ss_cold_wcs | 1.30 | 0.980 | 4.87 |
| ss_cold_bcs | 3.33 | 0.957 | 4.84 |
| ff (-40 C, 1.26 V) | 1.23 | 0.992 | 0.39 |
| ff, -40 C, 1.14 V | 2.00 | 0.957 | 2.34 |
| ff_hot_bcs | 1.49 | 0.928 | 14.48 |
| ff_hot_wcs | 2.43 | 0.951 | 9.51 |

The loop bench printed `tail_peak_v` of 0.822, 0.849 and 0.751 V at tt, ss and ff in the cycles of the first UP pulses, so those pulses stay inside the rows' range at the CI corners. At 0.9 V and 1.14 V the UP sources and the holder's pair run short of headroom, UP falls by up to 7.2% (ff_hot_bcs) and the mismatch reaches 3.33% (ss_cold_bcs). The loop was not run on this cell.

## 4. Open points

The pump draws 0.46 mW at tt against the 0.3 mW of its budget. Of that, the holder draws 63 uW, which belongs to the DAC's share of the dump, and the four-unit replica about 33 uW. The first release's own excess is recorded in `doc/failures/charge_pump-power.md`.

The UP side's NMOS switches are 26u, the width that puts the detector bench's PFD zero within 2 ps of the sampler's with `dump` held at `tail` (gap -0.66, 1.54 and -1.28 ps at tt and its temperature ends, `signoff sim signoff/ovesta.toml detector --corner tt --samples 0 -j 1`). This bench's reset charge with that width is -0.27 to -2.33 fC, against -0.18 to +0.02 fC for the first release at tt and its ends, so the two benches do not agree on where the pump's zero lies, as the pending item on the detector's zero at the lock tail already records. Each mV of `dump` against `tail` moves the PFD's zero by about 1.8 ps (`doc/failures/charge_pump-reset-charge.md`), so the holder's own offset in mismatch samples reaches the detector's gap.

With UP alone held on and no current dumped by the DAC the holder cannot source, and the follower alone carries DN's current out of `dump` (`doc/failures/charge_pump-dump-holder.md`). The loop bench, the detector bench's mismatch samples and the model bench away from tt were not run on this cell.
