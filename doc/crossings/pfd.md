# PFD at the crossings

## 1. Results

The PFD was run once at each crossing of `bench/crossings.toml` with its own bench (`signoff sim bench/crossings.toml pfd --corner C`, run by `make crossings`), on the schematic with estimated wire loads. Nothing is extracted. The table gives the reset pulse (the overlap of UP and DN) and the widths of UP and DN with the two inputs in phase.

| Crossing | Reset pulse (ps) | UP at zero (ps) | DN at zero (ps) | DN - UP at zero (ps) |
|---|---|---|---|---|
| ss_cold_wcs | 173.2 | 187.4 | 195.1 | 7.7 |
| ss_cold_bcs | 171.2 | 185.0 | 193.1 | 8.0 |
| ff_hot_wcs | 104.0 | 112.7 | 123.9 | 11.1 |
| ff_hot_bcs | 102.8 | 111.2 | 122.6 | 11.4 |

Both outputs pulse at every lag of the bench (0, -10, -100 and -1000 ps), so there is no dead zone at any crossing.

## 2. Open items

The reset pulse reaches 173 ps at ss, -40 C, 1.14 V, over the 100 to 150 ps that the spur budget assumes. On the same bench it is 127.7 ps at tt, 172.9 ps at ss and 91.3 ps at ff (`signoff sim -j 1 --samples 0 --corner C signoff/ovesta.toml pfd` at each corner), a spread of 1.89 against the 1.5 that the window allows. It is listed in `signoff/pending` as `pfd_reset_slow`, and the note `doc/failures/pfd-reset-slow.md` gives three sizings of the reset path that were tried and not kept. The width difference at zero lag is that of the PFD's own bench loads. The sampler-to-PFD gap that the loop sees is measured by the `detector` bench with the real pump as load.
