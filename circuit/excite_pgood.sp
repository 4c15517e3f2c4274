* ----------------------------------------------------------------------------
* excite_pgood.sp   Supply-and-bias-good detector
* ----------------------------------------------------------------------------

.subckt excite_pgood AVDD AVSS VBP VCP VCN VBN PG PGB
xrpg    PG  AVDD AVSS rppd w=1u l=10u                          ; placeholder, always good
xrpgb   PGB AVSS AVSS rppd w=1u l=10u                          ; placeholder
.ends excite_pgood
