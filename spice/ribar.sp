* RIBAR top level: rectifier, store, clamp, detector and load switch

.subckt ribar rf_p rf_n vstore pg en vload vss
xrect rf_p rf_n vstore vss rectifier
xstore vstore vss store
xclamp vstore vss clamp
xdet vstore pg vss detector
xswitch vstore pg en vload vss load_switch
* store and rail routing, estimated until drawn
cwire_store vstore vss 50f
cwire_pg pg vss 5f
cwire_rail vload vss 20f
.ends ribar
