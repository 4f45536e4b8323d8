* point {{INDEX}}: {{STATE}}, entered from {{FROM}} and held {{HOLD}}
{{ALTERS}}
option method=gear
tran {{STEP}} {{HOLD}} 0 {{STEP}}
let power = {{POWER}}
meas tran leakage avg power from={{FROM_TIME}} to={{HOLD}}
echo "fd {{INDEX}} leakage = $&leakage"
destroy all
