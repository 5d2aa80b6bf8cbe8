#!/usr/bin/env bash
# Build the controller's d_cosim library
set -euo pipefail

root=$(pwd)
if [[ ! -f "$root/rtl/dll_ctrl.sv" || ! -f "$root/model/cosim/dll_ctrl_cosim.v" ]]; then
  echo "build.sh: run from the project root" >&2
  exit 1
fi

# Check the tools
for tool in ngspice verilator g++ make; do
  if ! command -v "$tool" > /dev/null; then
    echo "build.sh: $tool not found" >&2
    exit 1
  fi
done

out="$root/build/cosim"
mkdir -p "$out"
cd "$out"

# Verilate and link one library through ngspice's own script
build() {
  local top=$1
  shift
  rm -rf "${top}_obj_dir" "$top.so"
  echo "build.sh: verilating $top"
  ngspice -n vlnggen -- "$@" > "$top.log" 2>&1 || true

  # Check the log and the library, because vlnggen exits with zero on a failed build
  if grep -q "%Error" "$top.log" || [[ ! -s "$top.so" ]]; then
    cat "$top.log" >&2
    echo "build.sh: build/cosim/$top.so was not made" >&2
    exit 1
  fi
  echo "build.sh: wrote build/cosim/$top.so"
}

build dll_ctrl_cosim --top-module dll_ctrl_cosim "$root/model/cosim/dll_ctrl_cosim.v" "$root/rtl/dll_ctrl.sv"
build dll_model_cosim --timing --timescale 1ps/1fs --top-module dll_model_cosim "$root/model/cosim/dll_model_cosim.v" \
  "$root/model/loop_model.sv" "$root/rtl/dll_ctrl.sv"
