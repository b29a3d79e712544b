[library]
cells = ["cdac", comparator]
