#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
folder=${1:-$root/build/model}
mkdir -p "$folder"

openvaf "$root/model/jelra_vco.va" -o "$folder/jelra_vco.osdi" >"$folder/openvaf.log" 2>&1

cd "$folder"
ngspice -b "$root/model/loop_behavioural.sp" >loop_behavioural.log 2>&1
grep -E '^(phase|frequency) [a-z_0-9]+ = ' loop_behavioural.log
grep -E 'Total analysis time' loop_behavioural.log
