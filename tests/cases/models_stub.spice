* Stand-in model file for deck tests; it is hashed, never simulated.
.param stub=1
