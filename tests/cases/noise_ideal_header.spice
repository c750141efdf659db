* =============================================================================
* noise_ideal_header.spice    Corner header for decks of ideal parts
* =============================================================================
.temp 25
.param vdd=0.7 cw=0.15f rscale=1 cscale=1
