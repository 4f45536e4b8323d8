#!/bin/sh
# Stand-in ngspice

# Find the deck among the arguments
deck=""
for argument in "$@"; do
    case $argument in
        -b) ;;
        *) deck=$argument ;;
    esac
done

# Sleep the seconds that the deck names
seconds=$(sed -n 's/^\* sleep \([0-9.][0-9.]*\)$/\1/p' "$deck")
if [ -z "$seconds" ]; then
    echo "stand-in ngspice: no '* sleep' line in $deck"
    exit 1
fi
sleep "$seconds"
echo "stand-in ngspice slept $seconds s"
