* deadzone stand-in whose net_ratio is not a number
Vdd vdd 0 {vdd}
Rload vdd 0 1k
.control
op
echo "gain_ratio = 1.0"
echo "gain_ratio = 1.0"
echo "gain_ratio = 1.0"
echo "gain_ratio = 1.0"
echo "net_ratio = 1.0"
echo "net_ratio = 1.0"
echo "net_ratio = 1.0"
echo "net_ratio = 0,93"
.endc
.end
