#!/usr/bin/env bash
# Runs signoff whole on every configuration and accepts only PASS or OPEN.
set -uo pipefail
cores=${1:-8}
status=0
mkdir -p build
for config in signoff/*.toml; do
    case "$config" in *.limits.toml) continue ;; esac
    name=$(basename "$config" .toml)
    log=build/signoff-$name.log
    signoff run "$config" -j "$cores" 2>&1 | tee "$log"
    verdict=$(grep -E '^SIGNOFF ' "$log" | tail -n 1)
    case "$verdict" in
        "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;;
        *) echo "signoff verdict for $config: ${verdict:-none}" >&2; status=1 ;;
    esac
done
echo "--- signoff/pending"
cat signoff/pending
exit $status
