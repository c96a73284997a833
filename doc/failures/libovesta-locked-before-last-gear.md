# Lock asserted before the last gear

In `library_bring_up_n6` of the logic bench (`python3 bench/logic.py`, plant
at tt, N = 6), `ovesta_set_locked_gear(7)` returned OK and GEAR read back
0x0507, but the check that the last 128 of the following 256 cycles ran at
gear 7 failed with gears 6 and 7 in that window.

`locked` does not wait for the gear schedule. The bring-up cases now note the
gear in use when `locked` first asserted: gear 4 at N = 6 and N = 8, and
gear 2 at N = 7. The schedule then needs four reversals of `early` in each
gear before it moves on. After the write of GEAR it reached gear 7 in 40
cycles at N = 7 and N = 8, inside the first 128, but in 192 cycles at N = 6.

The library was right and the check was wrong. The case now runs until the
schedule reaches gear 7, then 256 cycles more, and checks that the gear
stays at 7 from then on and never reaches 8. Software that needs the final
gain must read STATUS.gear, because `locked` is no sign that the schedule
has ended.
