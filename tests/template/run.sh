#!/bin/sh
# Template script tests under the KLayout Python
if [ -z "${PYTHON_EXE:-}" ]; then
    echo "measure_template: PYTHON_EXE is not set; set it to a Python that imports klayout (see README)" >&2
    exit 1
fi
exec "$PYTHON_EXE" tests/template/test_measure_template.py
