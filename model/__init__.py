"""Behavioural model of the monitor ADC."""
from .adc import Comparator, Core, convert, endpoint_inl_lsb, transition_noise_lsb, transitions

__all__ = ["Comparator", "Core", "convert", "endpoint_inl_lsb", "transition_noise_lsb", "transitions"]
