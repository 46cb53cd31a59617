* Two-stage rectifier: stages stacked in DC, driven in parallel from the pins

.subckt rectifier rf_p rf_n vstore vss
x1 rf_p rf_n vss mid vss rect_stage
x2 rf_p rf_n mid vstore vss rect_stage

* Wire estimates until the layout is extracted
cw1 mid vss 20f
cw2 rf_p vss 15f
cw3 rf_n vss 15f
.ends rectifier
