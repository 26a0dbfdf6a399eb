#!/usr/bin/env bash
# Install the tools the checks use
set -euo pipefail

# fetch missing Debian packages
need_apt=()
for tool in make ngspice iverilog verilator python3; do
	command -v "$tool" >/dev/null 2>&1 || need_apt+=("$tool")
done
if [ ${#need_apt[@]} -gt 0 ]; then
	echo "install.sh: installing ${need_apt[*]}"
	apt-get update -q
	apt-get install -y -q "${need_apt[@]}"
fi

# fetch missing Python packages
python3 -c "import numpy" 2>/dev/null || python3 -m pip install -q numpy
python3 -c "import pytest" 2>/dev/null || python3 -m pip install -q pytest

# check what cannot be installed here
command -v signoff >/dev/null || { echo "install.sh: signoff is not installed; it is the project's sign-off command" >&2; exit 1; }
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A" ] || { echo "install.sh: PDK_ROOT does not hold sky130A" >&2; exit 1; }
echo "install.sh: tools present"
