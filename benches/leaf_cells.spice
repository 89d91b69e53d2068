* caystack leaf cells, for decks; signoff puts its own copies in their place

.include ../circuits/pa_spdt.spice
.include ../circuits/pa_driver.spice
.include ../circuits/pa_main.spice
.include ../circuits/pa_lpcore.spice
.include ../circuits/pa_bias.spice
.include ../circuits/pa_detector.spice
.include ../circuits/pa_comparator.spice
