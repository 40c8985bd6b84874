#!/bin/sh
# writes the device tables and two-ports of the typical sizing from the budget's own benches;
# noise.out is the result of python3 -m budget.compare on the sized core with an ideal bias
set -e
cd "$(dirname "$0")"
work=$(mktemp -d)
(cd ../../.. && python3 -m budget --out "$work/sizes.spice" --work "$work" > /dev/null)
for device in m1 m2 m3; do
    cp "$work/typical/$device.table" "$work/typical/$device.s2p" .
done
rm -r "$work"
