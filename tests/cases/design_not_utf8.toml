# Default design name with a byte that is not UTF-8
name = "miÿller"
