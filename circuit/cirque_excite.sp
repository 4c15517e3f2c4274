* ----------------------------------------------------------------------------
* cirque_excite.sp   Excitation current driver, top level
* ----------------------------------------------------------------------------

.subckt cirque_excite AVDD AVSS VIN VREF IBIAS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IOUT
xbias   AVDD AVSS IBIAS VBP VCP VCN VBN                        excite_bias
xpgood  AVDD AVSS VBP VCP VCN VBN PG PGB                       excite_pgood
xcore   AVDD AVSS VIN SENSE X ZOUT VREF VBP VCP VCN VBN         excite_core
xsteer  AVDD AVSS ZOUT IOUT VREF PG PGB                         excite_steer
xladder AVDD AVSS X VREF SENSE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0   excite_ladder
xhold   AVDD AVSS IOUT VREF VBP VCN PGB                         excite_hold
xcw1    SENSE AVSS cparasitic c=30f                             ; SENSE line, ladder to OTA
xcw2    IOUT  AVSS cparasitic c=50f                             ; IOUT to the pad
.ends cirque_excite
