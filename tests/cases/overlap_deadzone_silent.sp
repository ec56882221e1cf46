* deadzone stand-in that prints no figure
Vdd vdd 0 {vdd}
Rload vdd 0 1k
.control
op
.endc
.end
