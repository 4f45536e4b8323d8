* point {{INDEX}}: {{STATE}}
{{ALTERS}}
op
let leakage = {{POWER}}
echo "fd {{INDEX}} leakage = $&leakage"
destroy all
