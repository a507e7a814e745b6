#!/bin/sh
# Pin check under the KLayout Python
if [ -z "${PYTHON_EXE:-}" ]; then
    echo "pins: PYTHON_EXE is not set; set it to a Python that imports klayout (see README)" >&2
    exit 1
fi
exec "$PYTHON_EXE" "$@"
