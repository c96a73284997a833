# Divider at the crossings

## 1. Results

The divider was run once at each crossing of `bench/crossings.toml` with its own bench (`signoff sim bench/crossings.toml divider --corner C`, run by `make crossings`), on the schematic with estimated wire loads. Nothing is extracted. At ss, -40 C, 1.14 V the bench's operating point first went to NaN and the run failed at both passives. A shunt of 1 Tohm on every node (`.option rshunt=1e12` in the bench) made it converge, and the rerun divides correctly. The shunt is a bench option, not a device of the divider.

The table gives the divided period in input cycles at 400 and 2500 MHz for `ratio` 0 to 3 (N = 6, 7, 8, 8), and the duty of `div`, from the reruns at ss, -40 C and the first runs at ff, 125 C.

| Crossing | Period at 400 MHz | Period at 2500 MHz | Duty at 400 MHz (%) | Duty at 2500 MHz (%) |
|---|---|---|---|---|
| ss_cold_wcs | 6, 7, 8, 8 | not kept | 50.1, 43.1, 50.2, 50.2 | not kept |
| ss_cold_bcs | 6, 7, 8, 8 | 6, 7, 8, 8 | 50.2, 43.1, 50.2, 50.2 | 48.9, 44.6, 50.5, 50.5 |
| ff_hot_wcs | 6, 7, 8, 8 | not kept | 50.1, 43.0, 50.1, 50.1 | not kept |
| ff_hot_bcs | 6, 7, 8, 8 | not kept | 50.1, 43.0, 50.1, 50.1 | not kept |

At ss, -40 C with best-case passives, the bench's four started states gave their first divided edge after 6, 7, 8 and 8 input cycles at 400, 1000 and 2500 MHz, and the summary lines of the other crossings show the same at 400 MHz. The logs of each run are written to `build/crossings/` by `make crossings`, and its summary line keeps only the first figures, so the 2500 MHz figures of three crossings were not kept. The duty at N = 7 is 3/7, as the plan sets.
