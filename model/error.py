"""The p-well detection threshold against code, corner and mismatch, from a set of parameters."""

from model import forms

# mnr's 96 units of 4 um against mn2's eight
REPLICA_WIDTH_RATIO = 96 * 4 / 32


class ErrorModel:
    def __init__(self, parameters):
        self.parameters = parameters
        self.junctions = forms.Junctions(parameters["junction_rise"], parameters["junction_current"])

    @property
    def trip_margin(self):
        """Tap rise above rest at which MN2 carries the trip current: the architecture's form above PWREF,
        which holds while MNR is a matched replica of MN2, plus PWREF's offset from the tap's rest."""
        values = self.parameters
        temperature = values["temperature"]
        slope = values["slope_voltage"] / forms.thermal_voltage(temperature)
        margin = forms.trip_margin_form(slope, temperature, values["trip_current"], values["replica_current"],
                                        REPLICA_WIDTH_RATIO)
        return margin + values["reference_offset"]

    @property
    def hold_current(self):
        return self.parameters["hold_current"]

    def resistance(self, code):
        steps = [self.parameters[f"r_leg_step{bit}"] for bit in range(4)]
        leg = forms.leg_resistance(code, self.parameters["r_leg_all_on"], steps)
        return forms.return_resistance(leg, self.parameters["z_ref"])

    def threshold(self, code, trip_margin=None, form="latch"):
        """form: "latch" (the well with its junctions and the latch's charge), "static" (the well reaching
        the trip margin, junctions included) or "plain" (the architecture's closed form)."""
        margin = self.trip_margin if trip_margin is None else trip_margin
        resistance, capacitance = self.resistance(code), self.parameters["c_pw"]
        if form == "plain":
            return forms.detection_threshold(margin, resistance, capacitance)
        if form == "static":
            return forms.junction_threshold(margin, resistance, capacitance, self.junctions)
        if form != "latch":
            raise ValueError(f"no threshold form {form!r}")
        return forms.latch_threshold(margin, resistance, capacitance, self.junctions, self.hold_current,
                                     self.parameters["slope_voltage"], self.parameters["latch_charge"], forms.FLAG_WINDOW)

    def spread(self, code):
        """Threshold spread from the trip's mismatch spread (latch offset, trigger and replica) and the noise."""
        sigma = self.parameters["v_trip_spread"]
        offset = (self.threshold(code, self.trip_margin + sigma) - self.threshold(code, self.trip_margin - sigma)) / 2
        return forms.threshold_spread(offset, self.parameters["noise_current"])

    def miss_probability(self, code, upset):
        return forms.miss_probability(upset, self.threshold(code), self.spread(code))

    def no_code_share(self, reference):
        return forms.no_code_share(self.threshold(15), self.spread(15), reference)
