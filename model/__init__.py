from .loop import (LoopParameters, ModelError, SampledLoop, bandwidth_peaking, closed_loop, damping, loop_resistance,
                   linear_step_response, natural_frequency, refit, settle_time, static_offset, step_response)
