# Shared test helpers

: "${PDK_ROOT:?PDK_ROOT is not set}"
PDK=${PDK:-sky130A}
passed=0
failed=0

# Run a Magic script in batch mode
magic_batch() {
    magic -dnull -noconsole -rcfile "$PDK_ROOT/$PDK/libs.tech/magic/$PDK.magicrc" "$@" </dev/null
}

# Run a Magic test script that prints its own cases, and pass only when
# Magic exits cleanly and the closing line counts no failure
magic_test() {
    local script=$1 log=$2 status
    mkdir -p "$(dirname "$log")"
    magic_batch "$script" >"$log" 2>&1
    status=$?
    grep -E '^  (pass|FAIL)|^        |passed, .* failed' "$log"
    tail -n 1 "$log" | grep -q '^[0-9]* passed, 0 failed$' && [ $status -eq 0 ]
}

# Record one case
record() {
    local name=$1 ok=$2
    if [ "$ok" = 1 ]; then
        passed=$((passed + 1))
        echo "  pass  $name"
    else
        failed=$((failed + 1))
        echo "  FAIL  $name"
    fi
}

# Print the closing line and set the exit code
finish() {
    echo "$passed passed, $failed failed"
    [ "$failed" -eq 0 ]
}
