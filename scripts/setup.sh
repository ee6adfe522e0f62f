#!/usr/bin/env bash
# riage set-up: checks the tools riage drives and installs what is missing
# from Debian's packages (apt) and crates.io (cargo). Sourced by run.sh and
# test.sh; safe to run again.
set -euo pipefail

need_apt=()
command -v cargo >/dev/null 2>&1 || need_apt+=(cargo rustc)
command -v pkg-config >/dev/null 2>&1 || need_apt+=(pkg-config)
for t in ngspice magic netgen yosys; do
  command -v "$t" >/dev/null 2>&1 || need_apt+=("$t")
done
if [ ! -e /usr/local/lib/libngspice.so ] && ! ldconfig -p 2>/dev/null | grep -q 'libngspice\.so'; then
  need_apt+=(libngspice0-dev)
fi
if [ ${#need_apt[@]} -gt 0 ]; then
  echo "riage set-up: installing ${need_apt[*]} with apt-get"
  apt-get update -qq
  DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${need_apt[@]}"
fi
command -v sta >/dev/null 2>&1 || { echo "riage set-up: OpenSTA (sta) is not on PATH and Debian has no package for it" >&2; exit 1; }
if [ -z "${PDK_ROOT:-}" ]; then
  echo "riage set-up: PDK_ROOT is not set; riage finds process kits only through \$PDK_ROOT" >&2
  exit 1
fi
if [ -n "${CARGO_HOME:-}" ] && [ -d "$CARGO_HOME/bin" ]; then export PATH="$CARGO_HOME/bin:$PATH"; fi
echo "riage set-up: cargo $(cargo --version | cut -d' ' -f2), $(ngspice -v 2>/dev/null | grep -o 'ngspice-[0-9]*' | head -1), magic $(magic --version 2>/dev/null), netgen, yosys, sta $(sta -version 2>/dev/null); PDK_ROOT=$PDK_ROOT"
