* Two-stage rectifier: stages stacked in DC, driven in parallel from the pins

.subckt rectifier rf_p rf_n vstore vss
x1 rf_p rf_n vss mid vss rect_stage
x2 rf_p rf_n mid vstore vss rect_stage
.ends rectifier
