# ref_settle, attempt 2: followers from 100 us to 5 ms after the ramp

The same followers as attempt 1, with ASSIST raised only 100 us after the ramp and held to 5 ms.

Result (schematic, VREF / PW): power-on at code 8 took 2.2 ms / over 30 ms at tt, over 300 ms /
over 300 ms at slow and 0.17 / 5.0 ms at fast. The taps were still 10 mV high at tt when the
pulse ended, so PW left its band again, and at slow the tap had not settled at all. The PW
follower's wells on VDD lifted PW during the ramp, so VREF - PW fell to -78 mV at slow, which
breaks body_reverse_bias. Not kept.
