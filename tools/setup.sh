#!/usr/bin/env bash
# installs what the build and the benches use, where it is missing
set -euo pipefail

missing=()
for tool in g++ make iverilog vvp ngspice verilator; do
    command -v "$tool" >/dev/null || missing+=("$tool")
done
command -v signoff >/dev/null || { echo "setup: signoff, the project's sign-off command, is not installed" >&2; exit 1; }
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/ihp-sg13g2" ] || { echo "setup: the IHP SG13G2 PDK is not under PDK_ROOT" >&2; exit 1; }

packages=()
for tool in "${missing[@]}"; do
    case "$tool" in
        g++) packages+=(g++) ;;
        make) packages+=(make) ;;
        iverilog|vvp) packages+=(iverilog) ;;
        ngspice) packages+=(ngspice) ;;
        verilator) packages+=(verilator) ;;
    esac
done
if [ ${#packages[@]} -gt 0 ]; then
    apt-get update -qq
    DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${packages[@]}"
fi
