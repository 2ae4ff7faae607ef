# at 14.72 um the rows between the first and last have 63 free sites between taps, room for a 61-site cell
tapcell -distance 14.72 -tapcell_master $::env(TAP_CELL_NAME)
