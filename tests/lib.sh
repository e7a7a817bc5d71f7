# Shared test helpers

: "${PDK_ROOT:?PDK_ROOT is not set}"
PDK=${PDK:-sky130A}
passed=0
failed=0

# Run a Magic script in batch mode
magic_batch() {
    magic -dnull -noconsole -rcfile "$PDK_ROOT/$PDK/libs.tech/magic/$PDK.magicrc" "$@" </dev/null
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
