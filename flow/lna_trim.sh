#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")
: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD-flow-scripts flow folder}"

case "$work" in
    / | "$root" | "$root"/flow | "$root"/rtl) echo "lna_trim.sh: refusing to empty $work" >&2; exit 2 ;;
esac
rm -rf "$work"
mkdir -p "$work"

# The flow saves pictures through Qt, which wants a private runtime folder of its own.
mkdir -m 700 "$work/runtime"
export XDG_RUNTIME_DIR="$work/runtime"

make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" FLOW_VARIANT=base \
    > "$work/flow.log" 2>&1 || { tail -n 40 "$work/flow.log" >&2; exit 1; }
