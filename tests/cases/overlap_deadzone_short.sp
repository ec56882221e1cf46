* deadzone stand-in that prints three gain_ratio values instead of four
Vdd vdd 0 {vdd}
Rload vdd 0 1k
.control
op
echo "gain_ratio = 1.0"
echo "gain_ratio = 1.0"
echo "gain_ratio = 1.0"
echo "net_ratio = 1.0"
echo "net_ratio = 1.0"
echo "net_ratio = 1.0"
echo "net_ratio = 1.0"
.endc
.end
