Outer gain, attempt 1: a longer load mirror
===========================================

Row: outer_gain, at least 42 dB (ea bench, figure outer_gain_db).

Change: the load pair on VOUT kept at MC's current density and lengthened, 1.6/1, 6.4/4, 16/10, 38.4/24 and 76.8/48 um.

Run: ``signoff sim signoff/wenlo.toml ea --corner typ,slow,fast --schematic`` for each length.

Figures, typ / slow / fast: 28.5 / 29.6 / 26.5 dB at 1 um, 31.4 / 31.7 / 30.7 dB at 10 um, 32.1 / 32.2 / 31.8 dB at 48 um.

Outcome: missed. Above 10 um the gain rises by under 1 dB, and the 24 um and 48 um diodes sit 25 mV to 60 mV below VCTRL. The design keeps 16/10 um. The gain is bounded by the input device's gm/gds, at most 94 for sg13_lv NMOS at the pair's current (``make sizing``), which is 35.9 dB of outer gain.
