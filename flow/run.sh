#!/usr/bin/env bash
set -euo pipefail

project_dir=$(cd "$(dirname "$0")/.." && pwd)
work_dir=$(realpath -m "${1:-$project_dir/build/flow}")

# every run starts from an empty work directory
rm -rf "$work_dir"
mkdir -p "$work_dir"

make -C "$FLOW_HOME" \
  DESIGN_CONFIG="$project_dir/flow/config.mk" \
  WORK_HOME="$work_dir" \
  NUM_CORES=2 \
  finish drc
