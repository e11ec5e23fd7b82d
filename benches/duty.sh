#!/usr/bin/env bash
# ---------------------------------------------------------------- duty.sh
# Channel density at 45% and 55% clock duty

set -euo pipefail
out=build/duty
mkdir -p "$out"

# codes from the 50% run
signoff sim signoff/tusca.toml channel --corner typical --at cin=200f --out "$out/d50" | tee "$out/d50.log"
offset=$(sed -n 's/.*[ ,]offset_code=\([0-9]*\).*/\1/p' "$out/d50.log" | head -1)
gain=$(sed -n 's/.*[ ,]gain_code=\([0-9]*\).*/\1/p' "$out/d50.log" | head -1)
if [ -z "$offset" ] || [ -z "$gain" ]; then
    echo "duty: no codes in the 50% run" >&2
    exit 1
fi

for duty in 0.45 0.55; do
    TUSCA_CLOCK_DUTY=$duty TUSCA_CODES="$offset,$gain" \
        signoff sim signoff/tusca.toml channel --corner typical --at cin=200f --out "$out/d${duty#0.}" \
        | tee "$out/d${duty#0.}.log"
done

echo "---------------------------------------------------------------- duty summary"
for run in d50 d45 d55; do
    echo "$run: $(grep -o 'density=[0-9.e-]*' "$out/$run.log" | head -1) $(grep -o 'density_error=[0-9.e-]*' "$out/$run.log" | head -1)"
done
