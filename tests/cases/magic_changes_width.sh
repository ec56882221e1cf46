#!/bin/sh
# Stands in for Magic: reports a replaced width, as the kit's generator does, and still writes a GDS.
echo "Mos width must be >= 0.42 um" >&2
script=$(eval echo \${$#})
gds=$(sed -n 's/^gds write //p' "$script")
printf 'not a real gds' > "$gds"
exit 0
