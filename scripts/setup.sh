#!/usr/bin/env bash
# riage set-up: checks the tools riage drives and installs what is missing
# from Debian's packages (apt) and crates.io (cargo). Sourced by run.sh and
# test.sh from the repository root; safe to run again, with any HOME.
#
# What only the machine image provides (Debian 13 has no package for them)
# is checked with a clear message: OpenSTA (`sta`), Magic (`magic`), and the
# kit under $PDK_ROOT.
set -euo pipefail

riage_die() {
  echo "riage set-up: $*" >&2
  exit 1
}

riage_apt() {
  echo "riage set-up: installing $* with apt-get"
  if [ -z "${RIAGE_APT_UPDATED:-}" ]; then
    apt-get update -qq
    RIAGE_APT_UPDATED=1
  fi
  DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "$@" >/dev/null
}

# ---- Rust toolchain ---------------------------------------------------------
# The cargo on PATH is used if it really runs (`cargo --version`; a rustup
# proxy whose toolchains live under another HOME does not) with rustfmt and
# clippy, and its rustc is at least Cargo.toml's rust-version. Otherwise
# Debian's toolchain (cargo, rustc, rustfmt, rust-clippy) is installed if
# missing and put first on PATH through a folder of links, so that cargo's
# `fmt` and `clippy` subcommands are Debian's too.
riage_min_rust=$(sed -n 's/^rust-version *= *"\([0-9.]*\)".*/\1/p' Cargo.toml)
[ -n "$riage_min_rust" ] || riage_die "Cargo.toml declares no rust-version"

riage_rust_ok() { # $1: folder to look in first, or empty
  local p="${1:+$1:}$PATH" v
  v=$(PATH="$p" rustc --version 2>/dev/null | awk '{print $2}') || return 1
  [ -n "$v" ] || return 1
  PATH="$p" cargo --version >/dev/null 2>&1 || return 1
  PATH="$p" cargo fmt --version >/dev/null 2>&1 || return 1
  PATH="$p" cargo clippy --version >/dev/null 2>&1 || return 1
  [ "$(printf '%s\n%s\n' "$riage_min_rust" "${v%%-*}" | sort -V | head -1)" = "$riage_min_rust" ]
}

if ! riage_rust_ok ""; then
  riage_deb_bin="$PWD/target/debian-rust-bin"
  if ! riage_rust_ok "$riage_deb_bin"; then
    if [ ! -x /usr/bin/cargo ] || [ ! -x /usr/bin/cargo-clippy ] || [ ! -x /usr/bin/rustfmt ]; then
      riage_apt cargo rustc rustfmt rust-clippy
    fi
    mkdir -p "$riage_deb_bin"
    for b in cargo cargo-clippy cargo-fmt clippy-driver rustc rustdoc rustfmt; do
      [ -x "/usr/bin/$b" ] || riage_die "Debian's Rust toolchain has no /usr/bin/$b"
      ln -sf "/usr/bin/$b" "$riage_deb_bin/$b"
    done
  fi
  export PATH="$riage_deb_bin:$PATH"
  export RUSTC="$riage_deb_bin/rustc"
  riage_rust_ok "" || riage_die "no working Rust toolchain >= $riage_min_rust (cargo, rustc, rustfmt, clippy), not even Debian's"
fi
riage_rust="$(rustc --version) ($(command -v cargo))"

# ---- Tools from Debian's packages, where missing --------------------------
riage_need=()
command -v pkg-config >/dev/null 2>&1 || riage_need+=(pkg-config)
command -v ngspice >/dev/null 2>&1 || riage_need+=(ngspice)
command -v netgen >/dev/null 2>&1 || riage_need+=(netgen-lvs)
command -v yosys >/dev/null 2>&1 || riage_need+=(yosys)
command -v git >/dev/null 2>&1 || riage_need+=(git)
command -v patch >/dev/null 2>&1 || riage_need+=(patch) # tests plant code faults as patches
if [ ! -e /usr/local/lib/libngspice.so ] && ! ldconfig -p 2>/dev/null | grep -q 'libngspice\.so'; then
  riage_need+=(libngspice0-dev)
fi
if [ ${#riage_need[@]} -gt 0 ]; then riage_apt "${riage_need[@]}"; fi

# ---- What only the image provides -----------------------------------------
command -v sta >/dev/null 2>&1 ||
  riage_die "OpenSTA (sta) is not on PATH; Debian has no package for it, so the machine image must provide it"
command -v magic >/dev/null 2>&1 ||
  riage_die "Magic (magic) is not on PATH; Debian 13 has no package for it, so the machine image must provide it"
[ -n "${PDK_ROOT:-}" ] ||
  riage_die "PDK_ROOT is not set; riage finds process kits only through \$PDK_ROOT, which the image provides"
[ -d "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd" ] ||
  riage_die "PDK_ROOT=$PDK_ROOT has no sky130A/libs.ref/sky130_fd_sc_hd (the kit the tests use; the image provides it)"

echo "riage set-up: $riage_rust; $(ngspice -v 2>/dev/null | grep -o 'ngspice-[0-9]*' | head -1), magic $(magic --version 2>/dev/null), netgen, yosys, sta $(sta -version 2>/dev/null); PDK_ROOT=$PDK_ROOT"
