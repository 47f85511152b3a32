* stand-in model library for decks that are written and not run
.lib mos_tt
.endl mos_tt
