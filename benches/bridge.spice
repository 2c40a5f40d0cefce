* Resistive bridge sensor model
* Each arm conducts from its own 1.8 V excitation as a conductance sized to pass
* icm +/- id/2 into a pin near vpin. The imbalance id follows the control node
* idiff (1 V means 1 uA differential), so a PWL source steps it in a transient
* exactly as a change of the arm resistances would. Benches measure the real pin
* currents, so an error in vpin only moves icm slightly.

* Wiring capacitance per input
* A row's at = {cwire = ...} overrides this default, because signoff writes its
* parameters after the deck.
.param cwire=2p

.subckt ciia_bridge inp inn idiff icm=20e-6 vpin=0.68 cwire=2p
vexcite excite 0 1.8
garm_p excite inp cur='(v(excite) - v(inp)) * (icm + v(idiff) * 0.5e-6) / (1.8 - vpin)'
garm_n excite inn cur='(v(excite) - v(inn)) * (icm - v(idiff) * 0.5e-6) / (1.8 - vpin)'
cwire_p inp 0 {cwire}
cwire_n inn 0 {cwire}
.ends ciia_bridge
