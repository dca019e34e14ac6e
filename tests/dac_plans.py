import functools

from segment_sizer.dac import plan


@functools.cache
def compiled(bits):
    """The compiler's plan of one size, made once for every test module."""
    return plan.plan(bits)
