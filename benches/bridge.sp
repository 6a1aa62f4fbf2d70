* bench_bridge
* Sensor model: four 1 kOhm arms unbalanced by vid, so v(inp) - v(inn) = vid, and the connection's
* capacitance.
.subckt bench_bridge top inp inn bot vid=0 vexc=3.3
rb1 top inp {1k * (1 - vid / vexc)}
rb2 inp bot {1k * (1 + vid / vexc)}
rb3 top inn {1k * (1 + vid / vexc)}
rb4 inn bot {1k * (1 - vid / vexc)}
* 1 pF a side for the pads and wiring between the bridge and the IP. Without it the ramped operating
* points and the cold wake-ups at times stopped with the timestep collapsed at the inputs.
cpinp inp bot 1p
cpinn inn bot 1p
.ends bench_bridge
