"""Huitrim modulator tools"""
