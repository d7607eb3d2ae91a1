* BANK CODE
* The code that the band search picks for 4.9 GHz at each sign-off corner
* (bandsel bench), which the corners' supplies tell apart: slow_cold 1.08 V,
* tt 1.20 V, fast_hot 1.32 V. The tune_code_searched rows hold the search to it.
* A corner's own bank_code parameter, which signoff sets after the deck, takes
* the place of the table (signoff/kaogmtank_crossings.toml).
.param bank_code = {vdd < 1.14 ? 8 : 9}
Vbank3 bank3_drive 0 {vdd * floor(bank_code / 8)}
Vbank2 bank2_drive 0 {vdd * (floor(bank_code / 4) - 2 * floor(bank_code / 8))}
Vbank1 bank1_drive 0 {vdd * (floor(bank_code / 2) - 2 * floor(bank_code / 4))}
Vbank0 bank0_drive 0 {vdd * (bank_code - 2 * floor(bank_code / 2))}
Rbank3 bank3_drive bank3 1k
Rbank2 bank2_drive bank2 1k
Rbank1 bank1_drive bank1 1k
Rbank0 bank0_drive bank0 1k
