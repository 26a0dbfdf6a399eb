#!/usr/bin/env bash
# Install the tools the checks use
set -euo pipefail

python=${PYTHON:-python3}
modules=(numpy pytest matplotlib)
updated=0

fail() {
	echo "install.sh: $*" >&2
	exit 1
}

need() {
	command -v "$1" >/dev/null 2>&1 || fail "$1 is not on the PATH; $2"
}

apt_install() {
	if [ "$updated" = 0 ]; then
		echo "install.sh: apt-get update"
		apt-get update -q
		updated=1
	fi
	echo "install.sh: apt-get install $*"
	apt-get install -y -q "$@"
}

missing_modules() {
	local module
	for module in "${modules[@]}"; do
		"$python" -c "import $module" >/dev/null 2>&1 || echo "$module"
	done
}

# find the interpreter the scripts run
# A virtual environment takes pip even when it was made from Debian's
# interpreter, so only a bare interpreter is resolved to its file.
need "$python" "the benches and tests run it"
executable=$("$python" -c 'import os, sys
print(os.path.realpath(sys.executable) if sys.prefix == sys.base_prefix else sys.executable)') ||
	fail "$python does not start"
debian=0
if command -v dpkg >/dev/null 2>&1 && dpkg -S "$executable" >/dev/null 2>&1; then
	debian=1
fi
echo "install.sh: $python is $executable ($([ "$debian" = 1 ] && echo "Debian's" || echo "not Debian's"))"

# install missing Python packages
mapfile -t missing < <(missing_modules)
if [ ${#missing[@]} -gt 0 ]; then
	echo "install.sh: $python cannot import ${missing[*]}"

	# Debian's interpreter refuses pip, so it gets Debian's packages and
	# any other interpreter gets pip's.
	if [ "$debian" = 1 ]; then
		apt_install "${missing[@]/#/python3-}" || fail "apt-get could not install ${missing[*]/#/python3-}"
	else
		echo "install.sh: $python -m pip install ${missing[*]}"
		PIP_ROOT_USER_ACTION=ignore "$python" -m pip install -q "${missing[@]}" || fail "$python -m pip could not install ${missing[*]}"
	fi
fi

# check every import again
mapfile -t missing < <(missing_modules)
if [ ${#missing[@]} -gt 0 ]; then
	fail "$python ($executable) still cannot import ${missing[*]}"
fi
echo "install.sh: $python imports ${modules[*]}"

# check ngspice and its Verilator generator
need ngspice "version 45 or later is needed"
banner=$(ngspice --version 2>&1 || true)
version=$(sed -n 's/.*ngspice-\([0-9][0-9]*\).*/\1/p' <<<"$banner" | head -n 1)
[ -n "$version" ] || fail "ngspice --version names no version"
[ "$version" -ge 45 ] || fail "ngspice is version $version; version 45 or later is needed"
probe=$(mktemp -d)
trap 'rm -rf "$probe"' EXIT
usage=$(cd "$probe" && timeout 60 ngspice vlnggen </dev/null 2>&1 || true)
grep -q "Arguments acceptable to Verilator" <<<"$usage" ||
	fail "ngspice $version has no vlnggen script, which builds the Verilator models that d_cosim loads"
echo "install.sh: ngspice $version with vlnggen"

# check the other tools
need iverilog "Icarus Verilog runs the logic test"
need vvp "Icarus Verilog runs the logic test"
need verilator "ngspice vlnggen builds the logic for d_cosim with it"
need make "the checks are make targets"
need yosys "the loop bench synthesises the logic onto the kit's cells for its power"
need sta "the loop bench takes the logic's power from the kit's Liberty with OpenSTA"
need signoff "it is the project's sign-off command"
echo "install.sh: iverilog, verilator, make, yosys, sta and signoff found"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set; it must name the folder that holds sky130A"
[ -d "$PDK_ROOT/sky130A" ] || fail "PDK_ROOT ($PDK_ROOT) does not hold sky130A"
echo "install.sh: tools present"
