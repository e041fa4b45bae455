"""Block generators"""
