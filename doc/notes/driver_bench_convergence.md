# Slice bench operating points took 20 s each

Every operating point of the whole driver failed its direct Newton iteration and fell back to dynamic gmin stepping, which took about 20 s a point. A single predriver shows the same fallback, so it is not one bad node. With `.option klu gminsteps=0` the bench goes straight to source stepping on KLU and each point takes about 1.2 s, with the same leg readings. The bench also finds the code nearest 50 ohm by a 7-step bisection instead of a sweep of all 128 codes. Shown by `slice` at tt.
