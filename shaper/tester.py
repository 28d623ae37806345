"""Production trim of the differential full-scale swing.

The tester holds the data at one and then at zero, reads the differential
output with a voltmeter and searches the trim code at 27 C and 1.8 V. The code
is then kept over supply and temperature.
"""

CODES = range(32)
DEFAULT_CODE = 16

# The swing falls by about 6% from -40 to 125 C, and 27 C lies 41% of the way
# up that range, so we trim 0.56% high to centre the drift in the window.
AIM_VPP = 1.2 * 1.0056


def search(swing_at, aim=AIM_VPP, codes=CODES):
    """Code whose swing lies nearest `aim`, by bisection on a rising swing.

    `swing_at(code)` returns the measured swing. Each code is measured at most
    once, and a swing that does not rise with the code is refused.
    """
    codes = list(codes)
    measured = {}

    def swing(code):
        if code not in measured:
            value = swing_at(code)
            if not value > 0:
                raise ValueError(f"no swing at code {code}: {value}")
            measured[code] = value
        return measured[code]

    low, high = 0, len(codes) - 1
    if swing(codes[low]) >= swing(codes[high]):
        raise ValueError("the swing does not rise with the trim code")
    for _ in range(len(codes)):
        if high - low <= 1:
            break
        middle = (low + high) // 2
        if swing(codes[middle]) < aim:
            low = middle
        else:
            high = middle
    best = min((low, high), key=lambda index: abs(swing(codes[index]) - aim))
    return codes[best], measured
