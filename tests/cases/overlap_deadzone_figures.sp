* deadzone stand-in that prints four values of each figure
Vdd vdd 0 {vdd}
Rload vdd 0 1k
.control
op
echo "net_ratio = 0.91"
echo "net_ratio = 0.92"
echo "net_ratio = 0.93"
echo "net_ratio = 0.94"
echo "gain_ratio = 0.81"
echo "gain_ratio = 0.82"
echo "gain_ratio = 0.83"
echo "gain_ratio = 0.84"
.endc
.end
