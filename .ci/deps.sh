#!/usr/bin/env bash
# Installs the Debian packages that the build, the tests and the main job need, when one is missing.
set -euo pipefail

PACKAGES=(cmake make g++ libeigen3-dev libfmt-dev libtomlplusplus-dev libcli11-dev nlohmann-json3-dev libgtest-dev
  libssl-dev gnuplot-nox ccache)

if [[ ${1:-} == --list ]]; then
  printf '%s\n' "${PACKAGES[@]}"
  exit 0
fi
if ! command -v dpkg-query > /dev/null; then
  echo "deps: dpkg-query is not on PATH, so the Debian packages cannot be checked: ${PACKAGES[*]}" >&2
  exit 1
fi

missing=()
for package in "${PACKAGES[@]}"; do
  status=$(dpkg-query -W -f='${db:Status-Status}' "$package" 2> /dev/null) || status=
  [[ $status == installed ]] || missing+=("$package")
done
[[ ${#missing[@]} -eq 0 ]] && exit 0

if [[ $(id -u) -ne 0 ]]; then
  echo "deps: these Debian packages are missing, and only root can install them: ${missing[*]}" >&2
  echo "deps: run as root: apt-get install ${missing[*]}" >&2
  exit 1
fi
echo "deps: installing ${missing[*]}"
export DEBIAN_FRONTEND=noninteractive
apt-get update -q
apt-get install -y -q --no-install-recommends "${missing[@]}"
