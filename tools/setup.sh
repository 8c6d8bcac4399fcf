#!/usr/bin/env bash
# Installs the Debian packages the project uses where they are missing, and
# checks the tools that come with the machine rather than from a package.
set -euo pipefail

packages=(tcl tcllib make patch rsync gnuplot-nox)
missing=()
for package in "${packages[@]}"; do
    dpkg-query -W -f='${Status}' "$package" 2>/dev/null | grep -q "install ok installed" \
        || missing+=("$package")
done
if [ ${#missing[@]} -gt 0 ]; then
    echo "setup: installing ${missing[*]}"
    if [ "$(id -u)" -eq 0 ]; then
        apt-get update -qq
        DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${missing[@]}"
    else
        sudo apt-get update -qq
        sudo DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${missing[@]}"
    fi
fi

status=0
for tool in tclsh magic netgen ngspice klayout signoff; do
    if ! command -v "$tool" >/dev/null 2>&1; then
        echo "setup: $tool is not on PATH (it is not a Debian package here; install it by hand)" >&2
        status=1
    fi
done
pdk_root=${PDK_ROOT:-/opt/pdk}
if [ ! -f "$pdk_root/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc" ]; then
    echo "setup: the IHP SG13G2 kit is not under $pdk_root/ihp-sg13g2" >&2
    status=1
fi
echo 'package require tcltest 2; package require json' | tclsh >/dev/null 2>&1 || {
    echo "setup: tclsh cannot load tcltest and tcllib" >&2
    status=1
}
exit $status
