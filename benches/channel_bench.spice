.include channel_loads.spice
.include mode_pins.spice
