#!/usr/bin/env bash
set -euo pipefail

: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow scripts}"

root="$(cd "$(dirname "$0")/.." && pwd)"
work="${1:-$root/build/flow}"

rm -rf "$work"
mkdir -p "$work"
cd "$work"

# yosys's abc can hang under a long temporary path
export TMPDIR="$(mktemp -d /tmp/of.XXXX)"
trap 'rm -rf "$TMPDIR"' EXIT

make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" > flow.log 2>&1 \
    || { tail -n 30 flow.log >&2; exit 1; }
