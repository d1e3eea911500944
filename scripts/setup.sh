#!/usr/bin/env bash
# Cowslip's Python set-up: build/venv with the packages of requirements.txt. Run from anywhere
# (it moves to the project root); `make setup`, `make test` and `make tt` run it first.
#     bash scripts/setup.sh
# Safe to run again: it makes build/venv again only when requirements.txt has changed since the
# last good install, or the venv's python3 no longer runs or is another version (the stamp file
# build/venv/.setup-stamp holds the version and requirements.txt's sha256). To make it, the
# base Python is a real interpreter, 3.11 or newer, with venv: $PYENV_ROOT's 3.11 versions,
# then python3.11 and python3 on PATH; pyenv shims (they need a working HOME) and interpreters
# inside a venv (build/venv's own, first on PATH under make and .ci/run) are passed over.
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
usable_python() {   # a real interpreter, 3.11+, with venv: not a pyenv shim (it needs HOME), and
                    # not one inside a venv (build/venv's own is on PATH under make and .ci/run)
    case "$1" in */shims/*) return 1 ;; esac
    [ -x "$1" ] && "$1" -c 'import sys, venv, ensurepip
sys.exit(sys.version_info < (3, 11) or sys.prefix != sys.base_prefix)' 2>/dev/null
}

find_python() {
    local candidates=() p
    if [ -n "${PYENV_ROOT:-}" ]; then
        for p in "$PYENV_ROOT"/versions/3.11.*/bin/python3; do
            [ -e "$p" ] && candidates+=("$p")
        done
    fi
    while IFS= read -r p; do       # every python3.11, then every python3, along PATH
        candidates+=("$p")
    done < <(type -aP python3.11 python3 || true)
    for p in "${candidates[@]}"; do
        if usable_python "$p"; then
            echo "$p"
            return 0
        fi
    done
    return 1
}

install_python() {
    say "no Python 3.11+ with venv found (PATH=$PATH); installing python3 and python3-venv"
    command -v apt-get >/dev/null || die "no Python 3.11+ with venv, and no apt-get to install one"
    [ "$(id -u)" -eq 0 ] || die "no Python 3.11+ with venv; install python3 (3.11+) and python3-venv (apt-get needs root)"
    DEBIAN_FRONTEND=noninteractive apt-get update -q || die "apt-get update failed"
    DEBIAN_FRONTEND=noninteractive apt-get install -y -q --no-install-recommends python3 python3-venv \
        || die "apt-get install python3 python3-venv failed"
}

# ---- build/venv -----------------------------------------------------------------------------
# The stamp: the venv's Python version and requirements.txt's sha256, as the venv's python3
# reads them. A venv whose python3 no longer runs (its base Python gone) gives no stamp.
stamp() {
    "$VENV/bin/python3" -c '
import hashlib, sys
print(sys.version.replace("\n", " "), hashlib.sha256(open("requirements.txt", "rb").read()).hexdigest())' 2>/dev/null
}

if [ -x "$VENV/bin/python3" ] && [ -f "$STAMP" ] && NOW=$(stamp) && [ "$(cat "$STAMP")" = "$NOW" ]; then
    say "build/venv is up to date with requirements.txt ($("$VENV/bin/python3" -c 'import sys; print("Python", sys.version.split()[0])'))"
else
    if [ -e "$VENV" ]; then
        say "build/venv is incomplete, broken or older than requirements.txt; making it again"
    fi
    PY=$(find_python) || { install_python; PY=$(find_python) || die "no usable Python 3.11+ with venv, even after apt-get install python3-venv"; }
    say "base python: $PY ($("$PY" -c 'import sys; print(sys.version.split()[0])'))"
    rm -rf "$VENV"
    say "creating build/venv with $PY"
    "$PY" -m venv "$VENV" || die "$PY -m venv build/venv failed"
    say "installing requirements.txt into build/venv (pip)"
    "$VENV/bin/python3" -m pip install -q -r requirements.txt \
        || die "pip install -r requirements.txt failed (its message is above); build/venv has no stamp, so the next run makes it again"
    NOW=$(stamp) || die "build/venv/bin/python3 does not run after it was made"
    echo "$NOW" > "$STAMP"
fi
"$VENV/bin/python3" -c 'import numpy, pytest, matplotlib; print("setup: numpy", numpy.__version__, "pytest", pytest.__version__, "matplotlib", matplotlib.__version__)' \
    || die "build/venv cannot import numpy, pytest and matplotlib; remove build/venv and run again"
say "done: build/venv/bin/python3"
