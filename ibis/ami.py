"""The transmit FFE's IBIS-AMI model, run through pyibis-ami."""

from pathlib import Path

import numpy as np
from pyibisami.ami.configurator import AMIParamConfigurator
from pyibisami.ami.model import AMIModel
from traits.api import TraitError

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "build" / "ibis" / "inseries_tx.so"
PARAMETERS = ROOT / "build" / "ibis" / "inseries_tx.ami"
SETTING = ["Model_Specific", "h"]


class AmiError(Exception):
    """The AMI model could not be loaded or run."""


def read_parameters(path=PARAMETERS):
    """pyibis-ami's configurator for a .ami file, which holds its parameters and their ranges."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise AmiError(f"{path}: {error.strerror}") from error
    try:
        configurator = AMIParamConfigurator(text)
    except (RuntimeError, ValueError) as error:
        raise AmiError(f"{path}: {error}") from error
    if configurator.fetch_param(list(SETTING)) is None:
        raise AmiError(f"{path}: no parameter h under Model_Specific")
    for name in ("Init_Returns_Impulse", "GetWave_Exists"):
        parameter = configurator.info_ami_params.get(name)
        if parameter is None or parameter.pvalue is not True:
            raise AmiError(f"{path}: {name} must be True")
    return configurator


class Ffe:
    """The FFE library, initialised for one setting, bit time and sample interval."""

    def __init__(self, bit_time, sample_interval, h=None, library=LIBRARY, parameters=PARAMETERS):
        self.configurator = read_parameters(parameters)
        if h is not None:
            try:
                self.configurator.set_param_val(list(SETTING), h)
            except (TraitError, ValueError) as error:
                raise AmiError(f"h = {h!r} is not a setting of {parameters}: {error}") from error
        self.h = self.configurator.fetch_param_val(list(SETTING))
        self.bit_time = float(bit_time)
        self.sample_interval = float(sample_interval)
        self.library = Path(library)
        if not self.library.is_file():
            raise AmiError(f"AMI library {self.library} is missing")
        try:
            self.model = AMIModel(str(self.library))
        except (OSError, AttributeError) as error:
            raise AmiError(f"{self.library}: {error}") from error

    def initialise(self, impulse, ami_params=None):
        """AMI_Init on one impulse response (V/s, every sample_interval); returns the model's output.

        ami_params, when given, goes to the library as it is, past the .ami file's checks.
        """
        impulse = np.asarray(impulse, dtype=float)
        if impulse.ndim != 1 or impulse.size < 2 or not np.all(np.isfinite(impulse)):
            raise AmiError("the impulse response must be a finite 1-D array of at least 2 samples")
        params = ami_params if ami_params is not None else self.configurator.input_ami_params
        initializer = self.configurator.get_init(self.bit_time, self.sample_interval,
                                                 impulse.tolist(), ami_params=params)
        self.model.initialize(initializer)

        # pyibis-ami drops AMI_Init's return value, so the library marks a failure in its message.
        message = (self.model.msg or b"").decode(errors="replace")
        if not message or message.startswith("error"):
            raise AmiError(f"AMI_Init failed: {message or 'no message'}")
        return np.array(self.model.initOut[:impulse.size])

    def equalise(self, impulse):
        """The impulse response with the FFE applied."""
        return self.initialise(impulse)

    def get_wave(self, wave, bits_per_call=0):
        """AMI_GetWave on a waveform sampled every sample_interval, after initialise."""
        wave = np.asarray(wave, dtype=float)
        if wave.ndim != 1 or not np.all(np.isfinite(wave)):
            raise AmiError("the waveform must be a finite 1-D array")
        output, _, _ = self.model.getWave(wave, bits_per_call=bits_per_call)
        if output.size != wave.size:
            raise AmiError(f"AMI_GetWave returned {output.size} samples for {wave.size}")
        return output


def equalised_impulse(impulse, bit_time, sample_interval, h=None, library=LIBRARY,
                      parameters=PARAMETERS):
    """The FFE's equalised impulse response at setting h (the .ami default when None)."""
    return Ffe(bit_time, sample_interval, h, library, parameters).equalise(impulse)
