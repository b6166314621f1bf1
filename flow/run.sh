#!/usr/bin/env bash
# rudbias_dec from rtl/ to a routed GDS through the kit's stock OpenROAD flow ($FLOW_HOME, used as
# installed): flow/config.mk holds the design's settings; every output goes under WORK (default
# build/flow), nothing into $FLOW_HOME. Two threads. Usage: flow/run.sh [WORK]
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
work=${1:-build/flow}
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "run.sh: FLOW_HOME has no flow" >&2; exit 1; }
mkdir -p "$work"
work=$(cd "$work" && pwd)
rm -rf "$work"/{logs,objects,reports,results}
start=$(date +%s)
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 finish \
  > "$work/flow.log" 2>&1 || { tail -30 "$work/flow.log" >&2; echo "run.sh: the flow failed; see $work/flow.log" >&2; exit 1; }
echo "run.sh: flow done in $(( $(date +%s) - start )) s; see $work/flow.log" >&2
