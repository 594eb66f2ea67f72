#!/usr/bin/env bash
# Runs signoff whole on every configuration in signoff/ and prints the open items.
set -uo pipefail
cd "$(dirname "$0")/.."

jobs=${SIGNOFF_JOBS:-$(nproc)}
status=0
for config in signoff/*.toml; do
    case "$config" in *.limits.toml) continue ;; esac
    log=build/signoff-$(basename "$config" .toml).log
    mkdir -p build
    start=$(date +%s)
    signoff run "$config" -j "$jobs" 2>&1 | tee "$log"
    code=${PIPESTATUS[0]}
    echo "wall time of signoff run $config: $(( $(date +%s) - start )) s"
    verdict=$(grep -E '^SIGNOFF (PASS|OPEN|PARTIAL|FAIL|ERROR)' "$log" | tail -n 1)
    case "$verdict" in
        "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;;
        *) echo "signoff run $config ended with: ${verdict:-no verdict} (exit $code)"; status=1 ;;
    esac
    [ "$code" -eq 0 ] || status=1
done

echo
echo "Open items (signoff/pending):"
if [ -f signoff/pending ]; then cat signoff/pending; else echo "signoff/pending is missing"; status=1; fi
exit $status
