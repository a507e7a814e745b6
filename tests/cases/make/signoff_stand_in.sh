#!/bin/sh
# Stands in for signoff: names the configuration that it runs and exits with the status that AVDYN_FAILURES gives it
echo "stand-in signoff $1 $2"
for failure in $AVDYN_FAILURES; do
    if [ "${failure%=*}" = "$2" ]; then
        echo "SIGNOFF FAIL"
        exit "${failure#*=}"
    fi
done
echo "SIGNOFF PASS"
