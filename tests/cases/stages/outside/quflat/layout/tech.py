KIT = "nokit"
