# Library cells for characterisation

namespace eval cohard::cells {
    # Output functions in Liberty syntax, outputs in the order that books
    # an event's internal energy: the first output that the event toggles
    variable logic {
        cohard_inv_1 {Y {!A}}
        cohard_xor2_1 {Y {A ^ B}}
        cohard_ao21_1 {CO {G | (P & CI)}}
        cohard_fa_1 {S {A ^ B ^ CI} CO {(A & B) | (CI & (A ^ B))}}
    }

    # Cells with no logic, and what Liberty says of them
    variable physical {
        cohard_tap_1 {dont_touch true dont_use true}
        cohard_fill_1 {dont_touch true dont_use true is_filler_cell true}
    }
}
