#!/usr/bin/env bash
# Runs one characterisation bench at the given corners and ranges and records it in runs/.
set -euo pipefail
cd "$(dirname "$0")/.."
bench=$1 corners=$2 ranges=$3
record=runs/$bench.txt
mkdir -p build/characterise
{
    echo "# signoff sim characterise/characterise.toml $bench, schematic netlists"
    echo "# made by tools/characterise.sh $bench $corners $ranges on $(date -u +%Y-%m-%d)"
} > "$record"
for corner in ${corners//,/ }; do
    for range in ${ranges//,/ }; do
        out=build/characterise/$bench-$corner-$range
        command="signoff sim characterise/characterise.toml $bench --corner $corner --at rsel=$range --out $out"
        echo "\$ $command" >> "$record"
        $command > "$out.log" 2>&1 || { cat "$out.log"; exit 1; }
        grep -v '^Not a sign-off' "$out.log" >> "$record"
        # The margins bench is a command, so its own lines land in command.log.
        grep -hE '^(margin_mv|worst_margin_at|not judged)' "$out"/spec/*/*/command.log >> "$record" 2>/dev/null || true
    done
done
cat "$record"
