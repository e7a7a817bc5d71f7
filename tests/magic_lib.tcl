# Shared Magic test helpers

# Count Magic's full-rule errors in the edit cell
proc drc_count {} {
    drc style drc(full)
    select top cell
    drc check
    drc catchup
    return [drc list count total]
}
