"""Working-point judge cases shared by the reader tests"""

# Output branch and core: one step inside and one step past each tolerance, on both sides, with the
# reason that the judge gives past it
BRANCH_LIMITS = {
    "mirror_1.049": ({"mirror": 1.049}, None),
    "mirror_1.051": ({"mirror": 1.051}, "M1 leg at 1.0510 times the core current"),
    "mirror_0.951": ({"mirror": 0.951}, None),
    "mirror_0.949": ({"mirror": 0.949}, "M1 leg at 0.9490 times the core current"),
    "divider_1.049": ({"divider": 1.049}, None),
    "divider_1.051": ({"divider": 1.051}, "VREF at 1.0510 times the divider equation"),
    "divider_0.951": ({"divider": 0.951}, None),
    "divider_0.949": ({"divider": 0.949}, "VREF at 0.9490 times the divider equation"),
    "alpha_1.049": ({"alpha": 1.049}, None),
    "alpha_1.051": ({"alpha": 1.051}, "core collector current at 1.0510 times Q2's emitter current"),
}
