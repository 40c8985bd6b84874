#!/bin/sh
# writes the ngspice examples in this folder from their decks
set -e
cd "$(dirname "$0")"
for deck in unilateral.sp attenuator.sp table.sp; do
    ngspice -b "$deck" > /dev/null
done
