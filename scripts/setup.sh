#!/usr/bin/env bash
# Cowslip's Python set-up: build/venv with the packages of requirements.txt. Run from anywhere
# (it moves to the project root); `make setup`, `make test` and `make tt` run it first.
#     bash scripts/setup.sh
# Safe to run again: it rebuilds build/venv only when the base Python or requirements.txt has
# changed since the last good install (the stamp file build/venv/.setup-stamp records both).
# The base Python is a real interpreter, 3.11 or newer, with venv: $PYENV_ROOT's 3.11 versions,
# then python3.11 and python3 on PATH; pyenv shims are passed over (they need a working HOME).
# When none is found and this runs as root with apt-get, it installs python3 and python3-venv.
# HOME unset, missing or read-only (as in some CI runners): pip gets build/home instead.
# Any failure stops it with a line "setup: ERROR: ..." and a non-zero exit.
set -euo pipefail

ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
cd "$ROOT"
BUILD=$ROOT/build
VENV=$BUILD/venv
STAMP=$VENV/.setup-stamp
mkdir -p "$BUILD"

say() { echo "setup: $*"; }
die() { echo "setup: ERROR: $*" >&2; exit 1; }

[ -f requirements.txt ] || die "requirements.txt is missing from $ROOT"

if [ -z "${HOME:-}" ] || [ ! -d "$HOME" ] || [ ! -w "$HOME" ]; then
    say "HOME '${HOME:-}' is not a writable folder; using build/home"
    export HOME=$BUILD/home
    mkdir -p "$HOME"
fi
export PIP_NO_INPUT=1
export PIP_DISABLE_PIP_VERSION_CHECK=1

# ---- the base Python ------------------------------------------------------------------------
usable_python() {   # a real interpreter (not a pyenv shim, which needs HOME), 3.11+, with venv
    case "$1" in */shims/*) return 1 ;; esac
    [ -x "$1" ] && "$1" -c 'import sys, venv, ensurepip; sys.exit(sys.version_info < (3, 11))' 2>/dev/null
}

find_python() {
    local candidates=() p
    if [ -n "${PYENV_ROOT:-}" ]; then
        for p in "$PYENV_ROOT"/versions/3.11.*/bin/python3; do
            [ -e "$p" ] && candidates+=("$p")
        done
    fi
    for p in python3.11 python3; do
        p=$(command -v "$p" 2>/dev/null) && candidates+=("$p")
    done
    for p in "${candidates[@]}"; do
        if usable_python "$p"; then
            echo "$p"
            return 0
        fi
    done
    return 1
}

if ! PY=$(find_python); then
    say "no Python 3.11+ with venv found (PATH=$PATH); installing python3 and python3-venv"
    command -v apt-get >/dev/null || die "no Python 3.11+ with venv, and no apt-get to install one"
    [ "$(id -u)" -eq 0 ] || die "no Python 3.11+ with venv; install python3 (3.11+) and python3-venv (apt-get needs root)"
    DEBIAN_FRONTEND=noninteractive apt-get update -q || die "apt-get update failed"
    DEBIAN_FRONTEND=noninteractive apt-get install -y -q --no-install-recommends python3 python3-venv \
        || die "apt-get install python3 python3-venv failed"
    PY=$(find_python) || die "no usable Python 3.11+ with venv, even after apt-get install python3-venv"
fi
say "base python: $PY ($("$PY" -c 'import sys; print(sys.version.split()[0])'))"

# ---- build/venv -----------------------------------------------------------------------------
WANT=$("$PY" -c '
import hashlib, sys
print(sys.argv[1], sys.version.replace("\n", " "), hashlib.sha256(open("requirements.txt", "rb").read()).hexdigest())
' "$PY") || die "cannot read requirements.txt"
if [ -x "$VENV/bin/python3" ] && [ -f "$STAMP" ] && [ "$(cat "$STAMP")" = "$WANT" ]; then
    say "build/venv is up to date with requirements.txt"
else
    if [ -e "$VENV" ]; then
        say "build/venv is missing, stale or from another Python; making it again"
    fi
    rm -rf "$VENV"
    say "creating build/venv with $PY"
    "$PY" -m venv "$VENV" || die "$PY -m venv build/venv failed"
    say "installing requirements.txt into build/venv (pip)"
    "$VENV/bin/python3" -m pip install -q -r requirements.txt \
        || die "pip install -r requirements.txt failed (no network to the package index?); build/venv is left without its stamp, so the next run starts again"
    echo "$WANT" > "$STAMP"
fi
"$VENV/bin/python3" -c 'import numpy, pytest, matplotlib; print("setup: numpy", numpy.__version__, "pytest", pytest.__version__, "matplotlib", matplotlib.__version__)' \
    || die "build/venv cannot import numpy, pytest and matplotlib; remove build/venv and run again"
say "done: build/venv/bin/python3"
