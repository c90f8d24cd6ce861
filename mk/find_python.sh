#!/bin/sh
# Print the path of the Python for klayout-pex (3.12 preferred, else >= 3.12),
# or exit 1 with a message on stderr.  Used by mk/pex.mk (PEX_PYTHON); no machine
# path is assumed.  Looked for, 3.12 first, then any later version:
#   python3.X on PATH (a pyenv shim counts only if it runs), python3,
#   `uv python find`, pyenv's installed versions.
has() { "$1" -c "import sys; sys.exit(not ($2))" >/dev/null 2>&1; }
find_one() {   # $1: version test on sys.version_info[:2] as v
  for p in python3.12 python3.13 python3.14 python3; do
    if command -v "$p" >/dev/null 2>&1 && has "$p" "(lambda v: $1)(sys.version_info[:2])"; then
      "$p" -c 'import sys; print(sys.executable)'; return 0
    fi
  done
  if command -v uv >/dev/null 2>&1; then
    for req in 3.12 '>=3.12'; do
      p=$(uv python find "$req" 2>/dev/null) && has "$p" "(lambda v: $1)(sys.version_info[:2])" && { echo "$p"; return 0; }
    done
  fi
  if command -v pyenv >/dev/null 2>&1; then
    root=$(pyenv root)
    for v in $(pyenv versions --bare 2>/dev/null | grep -E '^3\.[0-9]+(\.[0-9]+)?$' | sort -t. -k2,2n -k3,3n -r); do
      p="$root/versions/$v/bin/python"
      has "$p" "(lambda v: $1)(sys.version_info[:2])" && { echo "$p"; return 0; }
    done
  fi
  return 1
}
find_one 'v == (3, 12)' || find_one 'v >= (3, 12)' || {
  echo "mk/find_python.sh: no Python >= 3.12 found (klayout-pex needs it): looked for python3.12/3.13/3.14/python3 on PATH, 'uv python find', pyenv versions. Install one (e.g. 'uv python install 3.12' or 'pyenv install 3.12') or run make with PEX_PYTHON=/path/to/python3.12" >&2
  exit 1
}
