# Trim search stopped at its first decision

After the VDRV ready check was added, the `drv` bench at ss stopped at the first decision of its trim search with a Python error. The decision deck stored the comparator's input difference before it had read the two inputs from the log. The inputs are now read first, and a unit test runs one decision on a stored log and checks the difference it records. Shown by `drv` at ss and ss with `wire_scale` 2.
