# Slice bench lost its result vectors after each analysis

The first version of the bench made its result vectors after an `op`, so they belonged to that analysis's plot. Each later `op` opened a new plot, the vectors could no longer be found or indexed, and the loop printed nothing. Every vector that must live across analyses is now made before the first analysis, in the constant plot, and is only assigned afterwards. Shown by `slice` at tt.
