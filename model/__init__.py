"""Baseband model of the woomix mixer paths and TIAs, and its parameter fit from block simulations."""
