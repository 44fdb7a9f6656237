"""Bandgap core model and its study"""
