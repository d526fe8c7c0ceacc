# Lane supply cut inside rx_lane

## Symptom
The first front-end pulse through the whole lane deck gave 70 nV at the summer output. The operating point showed every node of `rx_lane` near 0 V while the bench's `vdd` node sat at 0.70 V.

## Cause
The corner header defines a global parameter named `vdd`, and `rx_lane` then had `vdd` as its 103rd port. We cut the deck down to `rx_term` alone inside `rx_lane` and the fault stayed. Removing the global parameter cured it, and so did moving the supplies to the front of the port list. With `vdd` late in the long port list, ngspice did not join the port to the bench's supply net. The leaf blocks, with `vdd` late in short port lists, were not affected.

## Fix
`rx_lane` takes `vdd vss` as its first two ports. The leaf blocks keep the plan's port order.
