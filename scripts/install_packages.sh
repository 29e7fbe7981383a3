#!/bin/sh
# install_packages.sh LIST: installs the Debian packages of LIST that are missing
set -eu

list=${1:?usage: install_packages.sh LIST}
[ -f "$list" ] || { echo "error: package list $list is missing" >&2; exit 1; }
command -v dpkg-query > /dev/null || { echo "error: dpkg-query not found; the packages of $list need a Debian machine" >&2; exit 1; }

missing=""
for package in $(cat "$list"); do
    status=$(dpkg-query -W -f='${Status}' "$package" 2> /dev/null || true)
    [ "$status" = "install ok installed" ] || missing="$missing $package"
done
[ -n "$missing" ] || exit 0

if [ "$(id -u)" != 0 ]; then
    echo "error: missing Debian packages:$missing" >&2
    echo "install them as root (apt-get update && apt-get install$missing) and run make again" >&2
    exit 1
fi

echo "installing Debian packages:$missing"
export DEBIAN_FRONTEND=noninteractive
apt-get update -qq
apt-get install -y -qq --no-install-recommends $missing > /dev/null
